goanna-bridge start-up bench

* 10 US RAMP ON SUPPLY, MID-RAIL AND BIAS CURRENT
VDD vdd 0 pwl(0 0 10u {vdd})
VCMS vcms 0 pwl(0 0 10u {vdd/2})
RCM vcms vcm 1k
IB vdd ibias pwl(0 0 10u 200n)

* IDLE INPUT AND LOAD
VSIG sig vcms dc 0
RSIG sig in 10k
CLOAD out 0 1p

* WHOLE CIRCUIT
* The blocks stand here as in goanna_bridge rather than inside it, because signoff renames an inner net of an
* extracted cell (xcore.xch.m to xcore.xch_m) only where the deck itself places that cell.
XCORE vdd 0 ibias vcm in x vd vr vctl grep gpair ibo ibb ibg hp_core
XLOOP vdd 0 vr vd vctl ibo loop_ota
XBUF vdd 0 x xb xb ibb buffer
XGAIN vdd 0 xb fb fb out vcm ibg gain_stage

* WIRE LOADS AS IN THE TOP LEVEL
CW_X x 0 5f
CW_VD vd 0 2f
CW_VR vr 0 2f
CW_VCTL vctl 0 2f
CW_XB xb 0 5f
CW_FB fb 0 3f
CW_OUT out 0 5f
CW_IBO ibo 0 2f
CW_IBB ibb 0 2f
CW_IBG ibg 0 2f

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
save vcm grep gpair xcore.xch.m x vd vr

* The final values are taken at 25 ms of the same ramp, not from an operating point, because the
* transient fallback of a failed op starts every source from its zero time value. X, M and GPAIR settle
* with R_eq C_hp (about 2 ms), and the 20 ms and 25 ms values must agree to show it.
tran 1u 25m
let settled = 0
let well_v = v(gpair) - v(xcore.xch.m)
let grep_5ms = -1
let gpair_5ms = -1
let m_5ms = -1
let x_5ms = -1
meas tran grep_5ms find v(grep) at=5m
meas tran gpair_5ms find v(gpair) at=5m
meas tran m_5ms find v(xcore.xch.m) at=5m
meas tran x_5ms find v(x) at=5m
meas tran grep_20ms find v(grep) at=20m
meas tran grep_final find v(grep) at=25m
meas tran well_20ms find well_v at=20m
meas tran well_final find well_v at=25m
meas tran gpair_final find v(gpair) at=25m
meas tran x_final find v(x) at=25m
meas tran vd_final find v(vd) at=25m
meas tran vr_final find v(vr) at=25m
meas tran vcm_final find v(vcm) at=25m

* The loop may sit up to 3 mV from balance, eight sigma of loop_ota's offset, as in every other bench.
* A vector that fails to evaluate leaves settled at 0, so the run stops rather than going on unchecked.
let loop_error_mv = 1000*abs(vd_final - vr_final)
let vref_mv = 1000*(vcm_final - vr_final)
let drift_mv = 1000*(abs(grep_final - grep_20ms) + abs(well_final - well_20ms))
let settled = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (drift_mv <= 0.05)
if settled < 0.5
  echo "start-up did not settle: loop $&loop_error_mv mV from balance, $&vref_mv mV across Rref, drift $&drift_mv mV"
  quit 1
end

if (grep_5ms >= 0) & (gpair_5ms >= 0) & (m_5ms >= 0) & (x_5ms >= 0)
  let grep_error_mv = 1000*abs(grep_5ms - grep_final)
  let gpair_well_error_mv = 1000*abs(gpair_5ms - m_5ms - well_final)
  let gpair_error_mv = 1000*abs(gpair_5ms - gpair_final)
  let x_error_mv = 1000*abs(x_5ms - x_final)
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
