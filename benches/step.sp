goanna-bridge input step bench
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

* 300 MV STEP AT 1 MS THROUGH THE SOURCE RESISTANCE
VSTEP step vcms pwl(0 0 1m 0 1.001m 0.3)
RSIG step in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
save out vcm xdut.x xdut.vd xdut.vr xdut.vctl vdd
* OPERATING POINT
optran 0 0 0 30u 20m 0
tran 10u 60m
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd)[0] - v(xdut.vr)[0])
let vref_mv = 1000*(v(vcm)[0] - v(xdut.vr)[0])
let x_offset_mv = 1000*(v(xdut.x)[0] - v(vcm)[0])
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl)[0] >= 0.1) & (v(xdut.vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end

* RECOVERY TO WITHIN 2 MV OF THE LEVEL BEFORE THE STEP
meas tran baseline find v(out) at=1m
let deviation = abs(v(out) - baseline)
let last = length(deviation) - 1
let out_move_mv = 1000*vecmax(deviation)
echo "out_move_mv = $&out_move_mv"
if deviation[last] >= 2m
  echo "step: output still $&deviation[last] V from its baseline at the end"
  quit 1
end
meas tran back_at when deviation=2m cross=last
let recovery_ms = 1000*(back_at - 1m)
echo "recovery_ms = $&recovery_ms"
.endc
.end
