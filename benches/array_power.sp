goanna-bridge array idle power bench
* written by benches/array_benches.py
.include benches/array16_blocks.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias_feed 200n
VIB ibias_feed ibias 0

* SHARED BLOCKS ON THEIR OWN SUPPLY SOURCES
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0
VLOOP_OUT loop_out vctl 0

* INPUTS AND LOADS
VSIG sig vcms dc 0
RSIG0 sig in0 10k
RSIG1 sig in1 10k
RSIG2 sig in2 10k
RSIG3 sig in3 10k
RSIG4 sig in4 10k
RSIG5 sig in5 10k
RSIG6 sig in6 10k
RSIG7 sig in7 10k
RSIG8 sig in8 10k
RSIG9 sig in9 10k
RSIG10 sig in10 10k
RSIG11 sig in11 10k
RSIG12 sig in12 10k
RSIG13 sig in13 10k
RSIG14 sig in14 10k
RSIG15 sig in15 10k
CLOAD0 out0 0 1p
CLOAD1 out1 0 1p
CLOAD2 out2 0 1p
CLOAD3 out3 0 1p
CLOAD4 out4 0 1p
CLOAD5 out5 0 1p
CLOAD6 out6 0 1p
CLOAD7 out7 0 1p
CLOAD8 out8 0 1p
CLOAD9 out9 0 1p
CLOAD10 out10 0 1p
CLOAD11 out11 0 1p
CLOAD12 out12 0 1p
CLOAD13 out13 0 1p
CLOAD14 out14 0 1p
CLOAD15 out15 0 1p

.include benches/array_blocks_nodeset.spice
.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 abstol=1e-11 keepopinfo
.control
save vdd vcms vcm vcmb vd vr vctl x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 out0 i(vdd) i(vcms) i(vdd_bias) i(vdd_loop) i(vdd_vcm) i(vdd_ch) i(vib)
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
tran 10u 4m
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(vd)[0] - v(vr)[0])
let vref_mv = 1000*(v(vcmb)[0] - v(vr)[0])
let driver_offset_mv = 1000*(v(vcmb)[0] - v(vcm)[0])
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(x$ch)[0] - v(vcmb)[0])
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(vctl)[0] >= 0.1) & (v(vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

let p_supply = -v(vdd)*i(vdd)
let p_mid = -v(vcms)*i(vcms)
let p_supply_avg = -1
let p_mid_avg = 1e3
meas tran p_supply_avg avg p_supply from=3m to=4m
meas tran p_mid_avg avg p_mid from=3m to=4m
if (p_supply_avg > 0) & (abs(p_mid_avg) < 1)
  let power_uw = 1e6*(abs(p_supply_avg) + abs(p_mid_avg))
  let power_per_channel_uw = power_uw/16
  let supply_ua = 1e6*p_supply_avg/v(vdd)[length(v(vdd))-1]
  echo "power_per_channel_uw = $&power_per_channel_uw"
  echo "power_uw = $&power_uw"
  echo "supply_ua = $&supply_ua"
else
  echo "power: supply current measure failed"
  quit 1
end

* SUPPLY CURRENT BY BLOCK
let bias_avg = -1
let loop_avg = -1
let driver_avg = -1
let channels_avg = -1
let ibias_avg = -1
let vcm_avg = 1
let vcm_current = -i(vcms)
meas tran bias_avg avg i(vdd_bias) from=3m to=4m
meas tran loop_avg avg i(vdd_loop) from=3m to=4m
meas tran driver_avg avg i(vdd_vcm) from=3m to=4m
meas tran channels_avg avg i(vdd_ch) from=3m to=4m
meas tran ibias_avg avg i(vib) from=3m to=4m
meas tran vcm_avg avg vcm_current from=3m to=4m
if (bias_avg > 0) & (loop_avg > 0) & (driver_avg > 0) & (channels_avg > 0) & (ibias_avg > 0) & (abs(vcm_avg) < 1e-3)
  let bias_ua = 1e6*bias_avg
  let loop_ua = 1e6*loop_avg
  let driver_ua = 1e6*driver_avg
  let channel_ua = 1e6*channels_avg/16
  let ibias_ua = 1e6*ibias_avg
  let vcm_ua = 1e6*vcm_avg
  echo "bias_ua = $&bias_ua"
  echo "loop_ua = $&loop_ua"
  echo "driver_ua = $&driver_ua"
  echo "channel_ua = $&channel_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "vcm_ua = $&vcm_ua"
else
  echo "power: a block's supply current measure failed"
  quit 1
end
.endc
.end
