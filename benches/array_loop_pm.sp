goanna-bridge array replica loop bench
* written by benches/array_benches.py
.include benches/array16_blocks.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n
.param vprobe=1 iprobe=0
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0

* LOOP BROKEN AT VCTL, ALL SIXTEEN CHANNELS ON IT
* VPROBE carries the series voltage injection and IPROBE the shunt current injection. Each run turns one
* of them on, and the control block combines the two runs (Tian's return ratio).
VPROBE vctl loop_out dc 0 ac {vprobe}
IPROBE 0 vctl dc 0 ac {iprobe}

* INPUTS AND LOADS
VSIG sig vcms dc 0
RSIG0 sig in0 10k
RSIG1 sig in1 10k
RSIG2 sig in2 10k
RSIG3 sig in3 10k
RSIG4 sig in4 10k
RSIG5 sig in5 10k
RSIG6 sig in6 10k
RSIG7 sig in7 10k
RSIG8 sig in8 10k
RSIG9 sig in9 10k
RSIG10 sig in10 10k
RSIG11 sig in11 10k
RSIG12 sig in12 10k
RSIG13 sig in13 10k
RSIG14 sig in14 10k
RSIG15 sig in15 10k
CLOAD0 out0 0 1p
CLOAD1 out1 0 1p
CLOAD2 out2 0 1p
CLOAD3 out3 0 1p
CLOAD4 out4 0 1p
CLOAD5 out5 0 1p
CLOAD6 out6 0 1p
CLOAD7 out7 0 1p
CLOAD8 out8 0 1p
CLOAD9 out9 0 1p
CLOAD10 out10 0 1p
CLOAD11 out11 0 1p
CLOAD12 out12 0 1p
CLOAD13 out13 0 1p
CLOAD14 out14 0 1p
CLOAD15 out15 0 1p

.include benches/array_blocks_nodeset.spice
.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 abstol=1e-11 keepopinfo
.control
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
ac dec 50 0.1 10meg
set analysis_plot = $curplot
setplot previous
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcmb) - v(vr))
let driver_offset_mv = 1000*(v(vcmb) - v(vcm))
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(x$ch) - v(vcmb))
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(vctl) >= 0.1) & (v(vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

setplot $analysis_plot
let series_node = v(vctl)
set first_run = $curplot

alterparam vprobe=0
alterparam iprobe=1
* A reset restores ngspice's default start, so the start is set again.
reset
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
ac dec 50 0.1 10meg
set analysis_plot = $curplot
setplot previous
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcmb) - v(vr))
let driver_offset_mv = 1000*(v(vcmb) - v(vcm))
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(x$ch) - v(vcmb))
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(vctl) >= 0.1) & (v(vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

setplot $analysis_plot
let shunt_current = -i(vprobe)

* RETURN RATIO
let voltage_gain = 1/{$first_run}.series_node - 1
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
