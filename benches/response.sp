goanna-bridge response bench
* cells that a configuration does not list come from these includes
.include cells/hp_core.spice
.include cells/loop_ota.spice
.include cells/buffer.spice
.include cells/gain_stage.spice
.include cells/goanna_bridge.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SOURCE AND LOAD
VSIG sig vcms dc 0 ac 1
RSIG sig in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
save out vcm xdut.grep xdut.gpair xdut.x xdut.vd xdut.vr vdd xdut.vctl
* OPERATING POINT
* Every operating point is a 20 ms power-on from zero, because stepping fails on some draws and corners and
* leaves a state from which ngspice's own fallback fails too. Each analysis solves its point again, so each is
* checked on the point that it used. 3 mV is eight sigma of loop_ota's offset, and a vector that fails to
* evaluate leaves balanced at 0.
optran 0 0 0 10u 20m 0
ac dec 50 1 100k
set analysis_plot = $curplot
setplot previous
set op_plot = $curplot
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(vcm) - v(xdut.vr))
let x_offset_mv = 1000*(v(xdut.x) - v(vcm))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
setplot $analysis_plot

* OPERATING POINT FIGURES
setplot $op_plot
let grep_v = v(xdut.grep)
let vd_minus_vr_mv = 1000*(v(xdut.vd) - v(xdut.vr))
echo "grep_v = $&grep_v"
echo "loop_error_mv = $&loop_error_mv"
echo "vd_minus_vr_mv = $&vd_minus_vr_mv"
echo "x_offset_mv = $&x_offset_mv"
setplot $analysis_plot

let mag_out = mag(v(out))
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
  let f_low_in_band = (f_low_hz >= 60) & (f_low_hz <= 160)
  echo "f_low_hz = $&f_low_hz"
  echo "f_high_hz = $&f_high_hz"
  echo "f_low_in_band = $&f_low_in_band"
  echo "gain_1k_db = $&gain_1k_db"
else
  echo "response: corner search failed"
  quit 1
end
.endc
.end
