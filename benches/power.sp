goanna-bridge idle power bench

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias_feed 200n
VIB ibias_feed ibias 0

* IDLE INPUT AND LOAD
VSIG sig vcms dc 0
RSIG sig in 10k
CLOAD out 0 1p

* BLOCKS ON THEIR OWN SUPPLY SOURCES
* The top level is laid out here block by block, so that each block's supply current is read from its own
* 0 V source. Every bias copy is drawn from the block that it biases.
VDD_CORE vdd vdd_core 0
VDD_LOOP vdd vdd_loop 0
VDD_BUF vdd vdd_buf 0
VDD_GAIN vdd vdd_gain 0
XCORE vdd_core 0 ibias vcm in x vd vr vctl grep gpair ibo ibb ibg hp_core
XLOOP vdd_loop 0 vr vd vctl ibo loop_ota
XBUF vdd_buf 0 x xb xb ibb buffer
XGAIN vdd_gain 0 xb fb fb out vcm ibg gain_stage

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

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
save vdd vcms vcm out vd vr x vctl i(vdd) i(vcms) i(vdd_core) i(vdd_loop) i(vdd_buf) i(vdd_gain) i(vib)
* OPERATING POINT
* Every operating point is a 20 ms power-on from zero, because stepping fails on some draws and corners and
* leaves a state from which ngspice's own fallback fails too. Each analysis solves its point again, so each is
* checked on the point that it used. 3 mV is eight sigma of loop_ota's offset, and a vector that fails to
* evaluate leaves balanced at 0.
optran 0 0 0 10u 20m 0
tran 10u 4m
let balanced = 0
let loop_error_mv = 1000*abs(v(vd)[0] - v(vr)[0])
let vref_mv = 1000*(v(vcm)[0] - v(vr)[0])
let x_offset_mv = 1000*(v(x)[0] - v(vcm)[0])
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(vctl)[0] >= 0.1) & (v(vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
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

* SUPPLY CURRENT BY BLOCK
let core_avg = -1
let loop_avg = -1
let buffer_avg = -1
let gain_avg = -1
let ibias_avg = -1
let vcm_avg = 1
let vcm_current = -i(vcms)
meas tran core_avg avg i(vdd_core) from=3m to=4m
meas tran loop_avg avg i(vdd_loop) from=3m to=4m
meas tran buffer_avg avg i(vdd_buf) from=3m to=4m
meas tran gain_avg avg i(vdd_gain) from=3m to=4m
meas tran ibias_avg avg i(vib) from=3m to=4m
meas tran vcm_avg avg vcm_current from=3m to=4m
if (core_avg > 0) & (loop_avg > 0) & (buffer_avg > 0) & (gain_avg > 0) & (ibias_avg > 0) & (abs(vcm_avg) < 1e-3)
  let core_ua = 1e6*core_avg
  let loop_ua = 1e6*loop_avg
  let buffer_ua = 1e6*buffer_avg
  let gain_ua = 1e6*gain_avg
  let ibias_ua = 1e6*ibias_avg
  let vcm_ua = 1e6*vcm_avg
  echo "core_ua = $&core_ua"
  echo "loop_ua = $&loop_ua"
  echo "buffer_ua = $&buffer_ua"
  echo "gain_ua = $&gain_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "vcm_ua = $&vcm_ua"
else
  echo "power: a block's supply current measure failed"
  quit 1
end
.endc
.end
