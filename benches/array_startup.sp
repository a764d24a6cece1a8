goanna-bridge array start-up bench
* written by benches/array_benches.py
.include benches/array16_blocks.spice

* 10 US RAMP ON SUPPLY, MID-RAIL AND BIAS CURRENT
VDD vdd 0 pwl(0 0 10u {vdd})
VCMS vcms 0 pwl(0 0 10u {vdd/2})
RCM vcms vcm 1k
IB vdd ibias pwl(0 0 10u 200n)
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0
VLOOP_OUT loop_out vctl 0

* IDLE INPUTS AND LOADS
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

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
save vcm vcmb grep vd vr gpair0 xch0.m gpair1 xch1.m gpair2 xch2.m gpair3 xch3.m gpair4 xch4.m gpair5 xch5.m gpair6 xch6.m gpair7 xch7.m gpair8 xch8.m gpair9 xch9.m gpair10 xch10.m gpair11 xch11.m gpair12 xch12.m gpair13 xch13.m gpair14 xch14.m gpair15 xch15.m

* Final values are taken at 25 ms of the same ramp, as in the single channel, and the 20 ms and 25 ms
* values must agree to show that every well has settled.
* A 10 us step read the single channel's error within 0.3 uV of a 1 us step at slow.
tran 10u 25m
let settled = 0
meas tran grep_5ms find v(grep) at=5m
meas tran grep_20ms find v(grep) at=20m
meas tran grep_final find v(grep) at=25m
meas tran vd_final find v(vd) at=25m
meas tran vr_final find v(vr) at=25m
meas tran vcmb_final find v(vcmb) at=25m
let loop_error_mv = 1000*abs(vd_final - vr_final)
let vref_mv = 1000*(vcmb_final - vr_final)
let drift_mv = 1000*abs(grep_final - grep_20ms)
let grep_error_mv = 1000*abs(grep_5ms - grep_final)
let well_error_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let well_v = v(gpair$ch) - v(xch{$ch}.m)
  meas tran well_5ms find well_v at=5m
  meas tran well_20ms find well_v at=20m
  meas tran well_final find well_v at=25m
  let drift_mv = drift_mv + 1000*abs(well_final - well_20ms)
  let gpair_well_error_mv = 1000*abs(well_5ms - well_final)
  echo "gpair_well_error_mv = $&gpair_well_error_mv"
  if gpair_well_error_mv > well_error_mv
    let well_error_mv = gpair_well_error_mv
  end
end

* The loop may sit up to 3 mV from balance, as in every other bench. A vector that fails to evaluate
* leaves settled at 0, so the run stops rather than going on unchecked.
let settled = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (drift_mv <= 0.05)
if settled < 0.5
  echo "start-up did not settle: loop $&loop_error_mv mV from balance, $&vref_mv mV across Rref, drift $&drift_mv mV"
  quit 1
end
let vg_error_mv = grep_error_mv
if well_error_mv > grep_error_mv
  let vg_error_mv = well_error_mv
end
echo "vg_error_mv = $&vg_error_mv"
echo "grep_error_mv = $&grep_error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
