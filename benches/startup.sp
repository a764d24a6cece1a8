goanna-bridge start-up bench
.include cells/goanna_bridge.spice

* 10 US RAMP ON SUPPLY, MID-RAIL AND BIAS CURRENT
* The dc values give the settled point for op, the ramps drive tran.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VCMS vcms 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
RCM vcms vcm 1k
IB vdd ibias dc 200n pwl(0 0 10u 200n)

* IDLE INPUT AND LOAD
VSIG sig vcms dc 0
RSIG sig in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
save vcm xdut.grep xdut.gpair xdut.xcore.m xdut.x xdut.vd xdut.vr
op
* A vector that fails to evaluate leaves balanced at 0, so the run stops rather than going on unchecked.
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(vcm) - v(xdut.vr))
let balanced = (loop_error_mv <= 1) & (vref_mv >= 10) & (vref_mv <= 100)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref"
  quit 1
end
let grep_final = v(xdut.grep)
let gpair_final = v(xdut.gpair)
let well_final = v(xdut.gpair) - v(xdut.xcore.m)
let x_final = v(xdut.x)
set settled = $curplot
tran 1u 5m
let grep_5ms = -1
let gpair_5ms = -1
let m_5ms = -1
let x_5ms = -1
meas tran grep_5ms find v(xdut.grep) at=5m
meas tran gpair_5ms find v(xdut.gpair) at=5m
meas tran m_5ms find v(xdut.xcore.m) at=5m
meas tran x_5ms find v(xdut.x) at=5m
if (grep_5ms >= 0) & (gpair_5ms >= 0) & (m_5ms >= 0) & (x_5ms >= 0)
  let grep_error_mv = 1000*abs(grep_5ms - {$settled}.grep_final)
  let gpair_well_error_mv = 1000*abs(gpair_5ms - m_5ms - {$settled}.well_final)
  let gpair_error_mv = 1000*abs(gpair_5ms - {$settled}.gpair_final)
  let x_error_mv = 1000*abs(x_5ms - {$settled}.x_final)
  let vg_error_mv = grep_error_mv
  if gpair_well_error_mv > grep_error_mv
    let vg_error_mv = gpair_well_error_mv
  end
  echo "vg_error_mv = $&vg_error_mv"
  echo "grep_error_mv = $&grep_error_mv"
  echo "gpair_well_error_mv = $&gpair_well_error_mv"
  echo "gpair_error_mv = $&gpair_error_mv"
  echo "x_error_mv = $&x_error_mv"
else
  echo "startup: gate voltage measure failed"
  quit 1
end
.endc
.end
