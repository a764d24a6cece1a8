goanna-bridge buffer loop bench
* cells that a configuration does not list come from these includes
.include cells/hp_core.spice
.include cells/loop_ota.spice
.include cells/buffer.spice
.include cells/gain_stage.spice
.param vprobe=1 iprobe=0

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SOURCE AND LOAD
VSIG sig vcms dc 0
RSIG sig in 10k
CLOAD out 0 1p

* WHOLE CIRCUIT, FOLLOWER LOOP BROKEN AT THE INVERTING INPUT
* VPROBE carries the series voltage injection and IPROBE the shunt current injection. Each run
* turns one of them on, and the control block combines the two runs (Tian's return ratio).
XCORE vdd 0 ibias vcm in x vd vr vctl grep gpair ibo ibb ibg hp_core
XLOOP vdd 0 vr vd vctl ibo loop_ota
XBUF vdd 0 x inn xb ibb buffer
XGAIN vdd 0 xb fb fb out vcm ibg gain_stage
VPROBE inn xb dc 0 ac {vprobe}
IPROBE 0 inn dc 0 ac {iprobe}

* WIRE LOADS AS IN THE TOP LEVEL
CW_X x 0 5f
CW_VD vd 0 2f
CW_VR vr 0 2f
CW_VCTL vctl 0 2f
CW_XB xb 0 5f
CW_FB fb 0 3f
CW_OUT out 0 5f

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
* OPERATING POINT
* Every operating point is a 20 ms power-on from zero, because stepping fails on some draws and corners and
* leaves a state from which ngspice's own fallback fails too. Each analysis solves its point again, so each is
* checked on the point that it used. 3 mV is eight sigma of loop_ota's offset, and a vector that fails to
* evaluate leaves balanced at 0.
optran 0 0 0 10u 20m 0
ac dec 50 10 100meg
set analysis_plot = $curplot
setplot previous
set op_plot = $curplot
let balanced = 0
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcm) - v(vr))
let x_offset_mv = 1000*(v(x) - v(vcm))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
setplot $analysis_plot
let series_node = v(inn)
set first_run = $curplot

alterparam vprobe=0
alterparam iprobe=1
* A reset restores ngspice's default start, so the power-on is set again.
reset
optran 0 0 0 10u 20m 0
ac dec 50 10 100meg
set analysis_plot = $curplot
setplot previous
set op_plot = $curplot
let balanced = 0
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcm) - v(vr))
let x_offset_mv = 1000*(v(x) - v(vcm))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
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
meas ac loop_start_db find loop_db at=10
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
