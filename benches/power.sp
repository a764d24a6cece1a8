goanna-bridge idle power bench
.include cells/goanna_bridge.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* IDLE INPUT AND LOAD
VSIG sig vcms dc 0
RSIG sig in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
save vdd vcms vcm out i(vdd) i(vcms) xdut.vd xdut.vr xdut.x xdut.vctl
* OPERATING POINT
* ngspice's own transient fallback starts where failed gmin and source stepping left the nodes, and can stop
* there unsettled. A draw that stepping cannot solve is therefore reset and powered on from zero for 30 ms.
* loop_ota's offset is about 0.4 mV sigma by the kit's Pelgrom figures, so the loop may sit up to 3 mV (eight
* sigma) from balance, while the wrong states seen sat 25 mV or more off. A vector that fails to evaluate
* leaves balanced at 0, so the run stops rather than going on unchecked.
set op_fallback = 0
op
repeat 2
  let balanced = 0
  let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
  let vref_mv = 1000*(v(vcm) - v(xdut.vr))
  let x_offset_mv = 1000*(v(xdut.x) - v(vcm))
  let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
  if (balanced > 0.5) | ($op_fallback > 0.5)
    break
  end
  set op_fallback = 1
  reset
  optran 0 0 0 10u 30m 0
  op
end
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
tran 10u 4m
let p_supply = -v(vdd)*i(vdd)
let p_mid = -v(vcms)*i(vcms)
let p_supply_avg = -1
let p_mid_avg = 1e3
meas tran p_supply_avg avg p_supply from=3m to=4m
meas tran p_mid_avg avg p_mid from=3m to=4m
let out_offset = 1
let out_from_vcm = v(out) - v(vcm)
meas tran out_offset avg out_from_vcm from=3m to=4m
if (p_supply_avg > 0) & (abs(p_mid_avg) < 1) & (abs(out_offset) < 1)
  let power_uw = 1e6*(abs(p_supply_avg) + abs(p_mid_avg))
  let out_offset_mv = 1000*out_offset
  echo "out_offset_mv = $&out_offset_mv"
  let supply_ua = 1e6*p_supply_avg/v(vdd)[length(v(vdd))-1]
  echo "power_uw = $&power_uw"
  echo "supply_ua = $&supply_ua"
else
  echo "power: supply current or output offset measure failed"
  quit 1
end
.endc
.end
