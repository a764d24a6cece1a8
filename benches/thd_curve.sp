goanna-bridge distortion curve bench
.include cells/goanna_bridge.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* 200 HZ, AMPLITUDE SET BELOW FOR VOUT_PP OUT
VSIG sig vcms dc 0 ac 1 sin(0 10m 200)
RSIG sig in 10k
CLOAD out 0 1p

* OUTPUT AMPLITUDE
* The control block reads vout_pp as this source's value, because a .param is not visible there.
VTARGET target 0 {vout_pp}

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
save in out vcm xdut.vd xdut.vr vdd xdut.x xdut.vctl
* OPERATING POINT
* Every operating point is a 20 ms power-on from zero, because stepping fails on some draws and corners and
* leaves a state from which ngspice's own fallback fails too. Each analysis solves its point again, so each is
* checked on the point that it used. 3 mV is eight sigma of loop_ota's offset, and a vector that fails to
* evaluate leaves balanced at 0.
optran 0 0 0 10u 20m 0

* AMPLITUDE FROM THE SMALL-SIGNAL GAIN AT 200 HZ
ac lin 1 200 200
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
let gain_200 = mag(v(out))
let vout_target = @vtarget[dc]
let amplitude = 0.5*vout_target/gain_200
alter @vsig[sin] = [ 0 $&amplitude 200 ]

* FIVE PERIODS TO SETTLE, TWO ANALYSED
tran 1u 25m
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd)[0] - v(xdut.vr)[0])
let vref_mv = 1000*(v(vcm)[0] - v(xdut.vr)[0])
let x_offset_mv = 1000*(v(xdut.x)[0] - v(vcm)[0])
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl)[0] >= 0.1) & (v(xdut.vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
let period = 5m
let t_start = 15m
let t_stop = 25m
let fundamental = 0
let harmonic_power = 0
let k = 1
while k <= 9
  let wave_cos = v(out)*cos(2*pi*200*k*time)
  let wave_sin = v(out)*sin(2*pi*200*k*time)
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
meas tran out_pp pp v(out) from=15m to=25m
if (fundamental > 0) & (out_pp > 0)
  let thd_pct = 100*sqrt(harmonic_power)/fundamental
  let vout_pp_mv = 1000*out_pp
  let vout_target_mv = 1000*@vtarget[dc]
  echo "thd_pct = $&thd_pct"
  echo "vout_pp_mv = $&vout_pp_mv"
  echo "vout_target_mv = $&vout_target_mv"
else
  echo "thd_curve: harmonic measure failed"
  quit 1
end
.endc
.end
