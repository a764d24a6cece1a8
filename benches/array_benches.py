from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N = 16
WRITTEN = "* written by benches/array_benches.py"
CHS = " ".join(str(n) for n in range(N))
INS = " ".join(f"in{n}" for n in range(N))
OUTS = " ".join(f"out{n}" for n in range(N))
XS = " ".join(f"xdut.x{n}" for n in range(N))
START = """* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u"""
# From the guesses at ngspice's 1 pA abstol, Newton took 14 iterations on one channel and 586 on four, and
# did not converge in 1000 on eight or sixteen; at 10 pA it took 7 on eight channels.
OPTIONS = ".option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 abstol=1e-11 keepopinfo"
# The settled state that the guesses come from: the single channel's 20 ms power-on, at 1 pA, because at
# 10 pA the power-on at fast was still running after 7 minutes.
SETTLE = "optran 0 0 0 10u 20m 0"
SETTLE_OPTIONS = ".option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo"

SHARED = """VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0"""

def preamble(title, include, ib_line="IB vdd ibias 200n"):
    return f"""goanna-bridge array {title} bench
{WRITTEN}
.include {include}

* SUPPLIES AND BIAS
VDD vdd 0 {{vdd}}
VCMS vcms 0 {{vdd/2}}
RCM vcms vcm 1k
{ib_line}
"""


def loads():
    return "\n".join(f"CLOAD{n} out{n} 0 1p" for n in range(N))


def head(title, sources, guesses=True):
    nodeset = "\n.include benches/array_nodeset.spice" if guesses else ""
    options = OPTIONS if guesses else SETTLE_OPTIONS
    return preamble(title, "cells/goanna_array16.spice") + f"""
{sources}
{loads()}

XDUT vdd 0 ibias vcm {INS} {OUTS} goanna_array16
{nodeset}
{options}
"""

def in_phase(source_line, label):
    return f"* {label}\n{source_line}\n" + "\n".join(f"RSIG{n} sig in{n} 10k" for n in range(N))

def check(index="", prefix="xdut."):
    i = index
    p = prefix
    return f"""* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v({p}vd){i} - v({p}vr){i})
let vref_mv = 1000*(v({p}vcmb){i} - v({p}vr){i})
let driver_offset_mv = 1000*(v({p}vcmb){i} - v(vcm){i})
let x_offset_mv = 0
foreach ch {CHS}
  let x_channel_mv = 1000*abs(v({p}x$ch){i} - v({p}vcmb){i})
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v({p}vctl){i} >= 0.1) & (v({p}vctl){i} <= v(vdd){i} - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"
"""

def ac_checked(sweep, prefix="xdut."):
    """An AC run after the power-on, checked on the operating point that it used."""
    return f"""{START}
{sweep}
set analysis_plot = $curplot
setplot previous
{check("", prefix)}
setplot $analysis_plot"""


SAVE = f"save vdd vcm xdut.vcmb xdut.vd xdut.vr xdut.vctl {XS}"

bandpass = head("band-pass gain", in_phase("VSIG sig vcms dc 0 sin(0 10m 1k)", "1 KHZ AT 20 MVPP, EVERY CHANNEL IN PHASE")) + f""".control
{SAVE} {INS} {OUTS}
{START}
tran 10u 10m
{check("[0]")}
* GAIN OF EVERY CHANNEL
foreach ch {CHS}
  let in_pp = -1
  let out_pp = -1
  meas tran in_pp pp v(in$ch) from=8m to=10m
  meas tran out_pp pp v(out$ch) from=8m to=10m
  if (in_pp > 0) & (out_pp > 0)
    let gain_db = 20*log10(out_pp/in_pp)
    let vout_pp_mv = 1000*out_pp
    echo "channel $ch"
    echo "gain_db = $&gain_db"
    echo "vout_pp_mv = $&vout_pp_mv"
  else
    echo "bandpass: amplitude measure failed on channel $ch"
    quit 1
  end
end
.endc
.end
"""

thd = head("distortion", in_phase("VSIG sig vcms dc 0 ac 1 sin(0 10m 200)", "200 HZ, EVERY CHANNEL IN PHASE")) + f""".control
{SAVE} {OUTS}
{START}

* AMPLITUDE FROM CHANNEL 0'S SMALL-SIGNAL GAIN AT 200 HZ
ac lin 1 200 200
set analysis_plot = $curplot
setplot previous
{check()}
setplot $analysis_plot
let gain_200 = mag(v(out0))
let amplitude = 0.1/gain_200
alter @vsig[sin] = [ 0 $&amplitude 200 ]

* FIVE PERIODS TO SETTLE, TWO ANALYSED
* A 10 us step holds the ninth harmonic (1.8 kHz) to 55 points a period, and read THD within 0.1 % of a 1 us
* step on the single channel at slow.
tran 10u 25m
{check("[0]")}
let t_start = 15m
let t_stop = 25m
foreach ch {CHS}
  let fundamental = 0
  let harmonic_power = 0
  let k = 1
  while k <= 9
    let wave_cos = v(out$ch)*cos(2*pi*200*k*time)
    let wave_sin = v(out$ch)*sin(2*pi*200*k*time)
    let a_k = -1
    let b_k = -1
    meas tran a_k integ wave_cos from=15m to=25m
    meas tran b_k integ wave_sin from=15m to=25m
    let amp_k = (2/(t_stop - t_start))*sqrt(a_k^2 + b_k^2)
    if k = 1
      let fundamental = amp_k
    else
      let harmonic_power = harmonic_power + amp_k^2
    end
    let k = k + 1
  end
  let out_pp = -1
  meas tran out_pp pp v(out$ch) from=15m to=25m
  if (fundamental > 0) & (out_pp > 0)
    let thd_pct = 100*sqrt(harmonic_power)/fundamental
    let vout_pp_mv = 1000*out_pp
    echo "channel $ch"
    echo "thd_pct = $&thd_pct"
    echo "vout_pp_mv = $&vout_pp_mv"
  else
    echo "thd: harmonic measure failed on channel $ch"
    quit 1
  end
end
.endc
.end
"""

noise_sources = "* CHANNEL 0 FROM THE SOURCE, THE OTHERS IDLE\nVSIG sig vcms dc 0 ac 1\nRSIG0 sig in0 10k\n" + "\n".join(f"RSIG{n} vcms in{n} 10k" for n in range(1, N))
noise = head("input-referred noise", noise_sources) + f""".control
{START}

* The 10 Hz grid ends on 5 kHz, and the trailing 1 keeps every device's integrated share in the
* integrated plot.
noise v(out0) vsig lin 491 100 5k 1
set analysis_plot = $curplot
setplot previous
setplot previous
{check()}
setplot $analysis_plot
let out_uvrms = 1e6*onoise_total
echo "out_uvrms = $&out_uvrms"
print all > noise_shares.txt

* INPUT-REFERRED NOISE OF CHANNEL 0, 100 HZ TO 5 KHZ
* integrated by the trapezoid on the 10 Hz grid from the input-referred density, as in the single channel
setplot previous
let density = inoise_spectrum*inoise_spectrum
let last = length(density) - 1
let band = (mean(density)*length(density) - (density[0] + density[last])/2)*(frequency[1] - frequency[0])
let in_uvrms = 1e6*sqrt(band)
echo "in_uvrms = $&in_uvrms"
.endc
.end
"""


def blocks_head(title, extra_supplies, ib_line="IB vdd ibias 200n", sig="VSIG sig vcms dc 0", inputs=None):
    inputs = inputs or "\n".join(f"RSIG{n} sig in{n} 10k" for n in range(N))
    return preamble(title, "benches/array16_blocks.spice", ib_line) + f"""{extra_supplies}

* INPUTS AND LOADS
{sig}
{inputs}
{loads()}

.include benches/array_blocks_nodeset.spice
{OPTIONS}
"""

power = blocks_head("idle power", """VIB ibias_feed ibias 0

* SHARED BLOCKS ON THEIR OWN SUPPLY SOURCES
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0
VLOOP_OUT loop_out vctl 0""", ib_line="IB vdd ibias_feed 200n") + f""".control
save vdd vcms vcm vcmb vd vr vctl {" ".join(f"x{n}" for n in range(N))} out0 i(vdd) i(vcms) i(vdd_bias) i(vdd_loop) i(vdd_vcm) i(vdd_ch) i(vib)
{START}
tran 10u 4m
{check("[0]", "")}
let p_supply = -v(vdd)*i(vdd)
let p_mid = -v(vcms)*i(vcms)
let p_supply_avg = -1
let p_mid_avg = 1e3
meas tran p_supply_avg avg p_supply from=3m to=4m
meas tran p_mid_avg avg p_mid from=3m to=4m
if (p_supply_avg > 0) & (abs(p_mid_avg) < 1)
  let power_uw = 1e6*(abs(p_supply_avg) + abs(p_mid_avg))
  let power_per_channel_uw = power_uw/16
  let supply_ua = 1e6*p_supply_avg/v(vdd)[length(v(vdd))-1]
  echo "power_per_channel_uw = $&power_per_channel_uw"
  echo "power_uw = $&power_uw"
  echo "supply_ua = $&supply_ua"
else
  echo "power: supply current measure failed"
  quit 1
end

* SUPPLY CURRENT BY BLOCK
let bias_avg = -1
let loop_avg = -1
let driver_avg = -1
let channels_avg = -1
let ibias_avg = -1
let vcm_avg = 1
let vcm_current = -i(vcms)
meas tran bias_avg avg i(vdd_bias) from=3m to=4m
meas tran loop_avg avg i(vdd_loop) from=3m to=4m
meas tran driver_avg avg i(vdd_vcm) from=3m to=4m
meas tran channels_avg avg i(vdd_ch) from=3m to=4m
meas tran ibias_avg avg i(vib) from=3m to=4m
meas tran vcm_avg avg vcm_current from=3m to=4m
if (bias_avg > 0) & (loop_avg > 0) & (driver_avg > 0) & (channels_avg > 0) & (ibias_avg > 0) & (abs(vcm_avg) < 1e-3)
  let bias_ua = 1e6*bias_avg
  let loop_ua = 1e6*loop_avg
  let driver_ua = 1e6*driver_avg
  let channel_ua = 1e6*channels_avg/16
  let ibias_ua = 1e6*ibias_avg
  let vcm_ua = 1e6*vcm_avg
  echo "bias_ua = $&bias_ua"
  echo "loop_ua = $&loop_ua"
  echo "driver_ua = $&driver_ua"
  echo "channel_ua = $&channel_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "vcm_ua = $&vcm_ua"
else
  echo "power: a block's supply current measure failed"
  quit 1
end
.endc
.end
"""

pairs = " ".join(f"gpair{n} xch{n}.m" for n in range(N))
startup = f"""goanna-bridge array start-up bench
{WRITTEN}
.include benches/array16_blocks.spice

* 10 US RAMP ON SUPPLY, MID-RAIL AND BIAS CURRENT
VDD vdd 0 pwl(0 0 10u {{vdd}})
VCMS vcms 0 pwl(0 0 10u {{vdd/2}})
RCM vcms vcm 1k
IB vdd ibias pwl(0 0 10u 200n)
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0
VLOOP_OUT loop_out vctl 0

* IDLE INPUTS AND LOADS
VSIG sig vcms dc 0
{chr(10).join(f"RSIG{n} sig in{n} 10k" for n in range(N))}
{loads()}

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
save vcm vcmb grep vd vr {pairs}

* Final values are taken at 25 ms of the same ramp, as in the single channel, and the 20 ms and 25 ms
* values must agree to show that every well has settled.
* A 10 us step read the single channel's error within 0.3 uV of a 1 us step at slow.
tran 10u 25m
let settled = 0
meas tran grep_5ms find v(grep) at=5m
meas tran grep_20ms find v(grep) at=20m
meas tran grep_final find v(grep) at=25m
meas tran vd_final find v(vd) at=25m
meas tran vr_final find v(vr) at=25m
meas tran vcmb_final find v(vcmb) at=25m
let loop_error_mv = 1000*abs(vd_final - vr_final)
let vref_mv = 1000*(vcmb_final - vr_final)
let drift_mv = 1000*abs(grep_final - grep_20ms)
let grep_error_mv = 1000*abs(grep_5ms - grep_final)
let well_error_mv = 0
foreach ch {CHS}
  let well_v = v(gpair$ch) - v(xch{{$ch}}.m)
  meas tran well_5ms find well_v at=5m
  meas tran well_20ms find well_v at=20m
  meas tran well_final find well_v at=25m
  let drift_mv = drift_mv + 1000*abs(well_final - well_20ms)
  let gpair_well_error_mv = 1000*abs(well_5ms - well_final)
  echo "gpair_well_error_mv = $&gpair_well_error_mv"
  if gpair_well_error_mv > well_error_mv
    let well_error_mv = gpair_well_error_mv
  end
end

* The loop may sit up to 3 mV from balance, as in every other bench. A vector that fails to evaluate
* leaves settled at 0, so the run stops rather than going on unchecked.
let settled = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (drift_mv <= 0.05)
if settled < 0.5
  echo "start-up did not settle: loop $&loop_error_mv mV from balance, $&vref_mv mV across Rref, drift $&drift_mv mV"
  quit 1
end
let vg_error_mv = grep_error_mv
if well_error_mv > grep_error_mv
  let vg_error_mv = well_error_mv
end
echo "vg_error_mv = $&vg_error_mv"
echo "grep_error_mv = $&grep_error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
"""

loop_pm = blocks_head("replica loop", """.param vprobe=1 iprobe=0
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0

* LOOP BROKEN AT VCTL, ALL SIXTEEN CHANNELS ON IT
* VPROBE carries the series voltage injection and IPROBE the shunt current injection. Each run turns one
* of them on, and the control block combines the two runs (Tian's return ratio).
VPROBE vctl loop_out dc 0 ac {vprobe}
IPROBE 0 vctl dc 0 ac {iprobe}""") + f""".control
{ac_checked("ac dec 50 0.1 10meg", "")}
let series_node = v(vctl)
set first_run = $curplot

alterparam vprobe=0
alterparam iprobe=1
* A reset restores ngspice's default start, so the start is set again.
reset
{START}
ac dec 50 0.1 10meg
set analysis_plot = $curplot
setplot previous
{check("", "")}
setplot $analysis_plot
let shunt_current = -i(vprobe)

* RETURN RATIO
let voltage_gain = 1/{{$first_run}}.series_node - 1
let current_gain = -shunt_current/(shunt_current + 1)
let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ugb_hz = -1
let phase_at_ugb = 0
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_phase when loop_db=0 fall=1
meas ac loop_start_db find loop_db at=0.1
if ugb_hz > 0
  let pm_deg = 180 + phase_at_ugb
  echo "pm_deg = $&pm_deg"
  echo "ugb_hz = $&ugb_hz"
  echo "loop_start_db = $&loop_start_db"
else
  echo "loop gain crossing not found"
  quit 1
end
.endc
.end
"""
response = head("response", in_phase("VSIG sig vcms dc 0 ac 1", "EVERY CHANNEL FROM ONE SOURCE")) + f""".control
save vdd vcm xdut.vcmb xdut.vd xdut.vr xdut.vctl {XS} {OUTS}
{ac_checked("ac dec 50 1 100k")}

* CORNERS OF EVERY CHANNEL
let channels_in_band = 0
foreach ch {CHS}
  let mag_out = mag(v(out$ch))
  meas ac gain_1k find mag_out at=1k
  let corner_level = gain_1k/sqrt(2)
  let f_low_raw = -1
  let f_high_raw = -1
  meas ac f_low_raw when mag_out=corner_level cross=1
  meas ac f_high_raw when mag_out=corner_level cross=last
  if (f_low_raw > 0) & (f_high_raw > f_low_raw)
    let f_low_hz = f_low_raw
    let f_high_hz = f_high_raw
    let gain_1k_db = 20*log10(gain_1k)
    let channels_in_band = channels_in_band + ((f_low_hz >= 60) & (f_low_hz <= 160))
    echo "channel $ch"
    echo "f_low_hz = $&f_low_hz"
    echo "f_high_hz = $&f_high_hz"
    echo "gain_1k_db = $&gain_1k_db"
  else
    echo "response: corner search failed on channel $ch"
    quit 1
  end
end
let array_in_band = channels_in_band = 16
echo "channels_in_band = $&channels_in_band"
echo "array_in_band = $&array_in_band"
.endc
.end
"""

victims = " ".join(str(n) for n in range(1, N))
crosstalk = blocks_head("crosstalk", SHARED + "\nVLOOP_OUT loop_out vctl 0", sig="VSIG sig vcms dc 0 ac 0.01",
    inputs="* CHANNEL 0 AT 200 MVPP OUT, THE OTHERS IDLE\n* 10 mV at the input gives 200 mVpp out at 1 kHz. The run is small-signal, so the ratio holds at any level.\nRSIG0 sig in0 10k\n" + "\n".join(f"RSIG{n} vcms in{n} 10k" for n in range(1, N))) + f""".control
{ac_checked("ac dec 50 100 10k", "")}

* WORST VICTIM AND THE DRIVER'S OUTPUT IMPEDANCE
* The driver's output current passes VVCMB, so VCMB over that current is the impedance that every Rg
* return sees.
let zout = mag(v(vcmb)/i(vvcmb))
let aggressor = mag(v(out0))
let victim = mag(v(out1))
foreach ch {victims}
  let victim = victim + (mag(v(out$ch)) - victim)*(mag(v(out$ch)) gt victim)
end
let isolation = db(aggressor/victim)
foreach frequency 200 1k 5k
  meas ac isolation_at find isolation at=$frequency
  meas ac zout_at find zout at=$frequency
  meas ac aggressor_at find aggressor at=$frequency
  let isolation_db = isolation_at
  let zout_ohm = zout_at
  let aggressor_mvpp = 2000*aggressor_at
  echo "frequency $frequency"
  echo "isolation_db = $&isolation_db"
  echo "zout_ohm = $&zout_ohm"
  echo "aggressor_mvpp = $&aggressor_mvpp"
end
.endc
.end
"""


step_sources = ("* 300 MV STEP AT 1 MS INTO CHANNEL 0, AND INTO THE OTHERS WHEN OTHERS = 1\n"
    ".param others=0\n"
    "VSTEP step vcms pwl(0 0 1m 0 1.001m 0.3)\n"
    "VSTEP_OTHERS step_others vcms pwl(0 0 1m 0 1.001m {0.3*others})\n"
    "RSIG0 step in0 10k\n" + "\n".join(f"RSIG{n} step_others in{n} 10k" for n in range(1, N)))

def step_measure(label):
    return f"""{check("[0]")}
* MOVE AND RECOVERY TO WITHIN 2 MV OF EACH LEVEL BEFORE THE STEP
let victim_move_mv = 0
let recovery_ms = 0
foreach ch {CHS}
  meas tran baseline find v(out$ch) at=1m
  let deviation = abs(v(out$ch) - baseline)
  let last = length(deviation) - 1
  let move_mv = 1000*vecmax(deviation)
  if deviation[last] >= 2m
    echo "step: output $ch still $&deviation[last] V from its baseline at the end"
    quit 1
  end
  let back_ms = 0
  if move_mv >= 2
    meas tran back_at when deviation=2m cross=last
    let back_ms = 1000*(back_at - 1m)
  end
  if back_ms > recovery_ms
    let recovery_ms = back_ms
  end
  if ($ch > 0) & (move_mv > victim_move_mv)
    let victim_move_mv = move_mv
  end
  echo "channel $ch: moved $&move_mv mV, back within 2 mV after $&back_ms ms"
end
meas tran vcmb_baseline find v(xdut.vcmb) at=1m
let vcmb_move_mv = 1000*vecmax(abs(v(xdut.vcmb) - vcmb_baseline))
echo "{label}_vcmb_move_mv = $&vcmb_move_mv"
echo "{label}_recovery_ms = $&recovery_ms"
"""

step = head("input step", step_sources) + f""".control
save vdd vcm xdut.vcmb xdut.vd xdut.vr xdut.vctl {XS} {OUTS}
{START}
tran 10u 60m
{step_measure("one")}
echo "one_victim_move_mv = $&victim_move_mv"

* ALL SIXTEEN IN PHASE
alterparam others=1
reset
{START}
tran 10u 60m
{step_measure("all")}
.endc
.end
"""
# The source of benches/array_nodeset.spice and benches/array_blocks_nodeset.spice (run by
# benches/array_nodeset.py, outside CI): the idle array after the single channel's 20 ms power-on.
settle = head("settled node voltages", in_phase("VSIG sig vcms dc 0", "IDLE INPUTS"), guesses=False) + f""".control
{SETTLE}
op
set width=400
print all > nodes.txt
{check()}
.endc
.end
"""
if __name__ == "__main__":
    decks = {"response": response, "bandpass": bandpass, "thd": thd, "noise": noise, "power": power,
             "startup": startup, "loop_pm": loop_pm, "crosstalk": crosstalk, "step": step, "settle": settle}
    for name, text in decks.items():
        (ROOT / f"benches/array_{name}.sp").write_text(text)
