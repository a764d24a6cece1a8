goanna-bridge response bench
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
* Every analysis is checked on the operating point that it used, because ngspice solves the point again
* for each analysis and a failed stepping can leave the next one elsewhere. Gmin stepping starts from zero,
* since a failed plain Newton pass left states from which every fallback failed. A draw that stepping cannot
* solve is reset and powered on from zero for 30 ms, because ngspice's own transient fallback starts where
* the failed stepping stopped. loop_ota's offset is about 0.4 mV sigma by the kit's Pelgrom figures, so the
* loop may sit up to 3 mV (eight sigma) from balance, while the wrong states seen sat 25 mV or more off.
set op_fallback = 0
set op_start = ( 0 1 1 100n 10u 0 )
optran $op_start
repeat 2
  ac dec 50 1 100k
  set analysis_plot = $curplot
  setplot previous
  set op_plot = $curplot
  let balanced = 0
  let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
  let vref_mv = 1000*(v(vcm) - v(xdut.vr))
  let x_offset_mv = 1000*(v(xdut.x) - v(vcm))
  let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
  set op_ok = 0
  if balanced > 0.5
    set op_ok = 1
  else
    echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  end
  setplot $analysis_plot
  if ($op_ok > 0.5) | ($op_fallback > 0.5)
    break
  end
  set op_fallback = 1
  set op_start = ( 0 0 0 10u 30m 0 )
  reset
  optran $op_start
end
if $op_ok < 0.5
  quit 1
end

* OPERATING POINT FIGURES
setplot $op_plot
let grep_v = v(xdut.grep)
let vd_minus_vr_mv = 1000*(v(xdut.vd) - v(xdut.vr))
echo "grep_v = $&grep_v"
echo "loop_error_mv = $&loop_error_mv"
echo "vd_minus_vr_mv = $&vd_minus_vr_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "op_fallback = $op_fallback"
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
