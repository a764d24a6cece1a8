goanna-bridge ENG burst bench
.include cells/goanna_bridge.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SYNTHETIC ENG RECORD AS VSIG FROM SIG TO VCMS
* benches/eng_run.py writes this include from model/eng.py before each run.
.include $ROOT/build/eng/eng_input.inc
RSIG sig in 10k
CLOAD out 0 1p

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
tran 10u 50m
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd)[0] - v(xdut.vr)[0])
let vref_mv = 1000*(v(vcm)[0] - v(xdut.vr)[0])
let x_offset_mv = 1000*(v(xdut.x)[0] - v(vcm)[0])
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl)[0] >= 0.1) & (v(xdut.vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end

* AMPLITUDES
let in_pp = -1
let out_pp = -1
meas tran in_pp pp v(in) from=0 to=50m
meas tran out_pp pp v(out) from=0 to=50m
if (in_pp > 0) & (out_pp > 0)
  let in_pp_mv = 1000*in_pp
  let out_pp_mv = 1000*out_pp
  echo "in_pp_mv = $&in_pp_mv"
  echo "out_pp_mv = $&out_pp_mv"
else
  echo "eng: amplitude measure failed"
  quit 1
end

* WAVEFORMS ON THE RECORD'S 10 US GRID
linearize v(in) v(out)
write $ROOT/build/eng/eng_tran.raw v(in) v(out)
.endc
.end
