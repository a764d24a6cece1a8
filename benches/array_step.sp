goanna-bridge array input step bench
* written by benches/array_benches.py
.include cells/goanna_array16.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* 300 MV STEP AT 1 MS INTO CHANNEL 0, AND INTO THE OTHERS WHEN OTHERS = 1
.param others=0
VSTEP step vcms pwl(0 0 1m 0 1.001m 0.3)
VSTEP_OTHERS step_others vcms pwl(0 0 1m 0 1.001m {0.3*others})
RSIG0 step in0 10k
RSIG1 step_others in1 10k
RSIG2 step_others in2 10k
RSIG3 step_others in3 10k
RSIG4 step_others in4 10k
RSIG5 step_others in5 10k
RSIG6 step_others in6 10k
RSIG7 step_others in7 10k
RSIG8 step_others in8 10k
RSIG9 step_others in9 10k
RSIG10 step_others in10 10k
RSIG11 step_others in11 10k
RSIG12 step_others in12 10k
RSIG13 step_others in13 10k
RSIG14 step_others in14 10k
RSIG15 step_others in15 10k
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

XDUT vdd 0 ibias vcm in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 goanna_array16

.include benches/array_nodeset.spice
.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 abstol=1e-11 keepopinfo
.control
save vdd vcm xdut.vcmb xdut.vd xdut.vr xdut.vctl xdut.x0 xdut.x1 xdut.x2 xdut.x3 xdut.x4 xdut.x5 xdut.x6 xdut.x7 xdut.x8 xdut.x9 xdut.x10 xdut.x11 xdut.x12 xdut.x13 xdut.x14 xdut.x15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
tran 10u 60m
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd)[0] - v(xdut.vr)[0])
let vref_mv = 1000*(v(xdut.vcmb)[0] - v(xdut.vr)[0])
let driver_offset_mv = 1000*(v(xdut.vcmb)[0] - v(vcm)[0])
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(xdut.x$ch)[0] - v(xdut.vcmb)[0])
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(xdut.vctl)[0] >= 0.1) & (v(xdut.vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

* MOVE AND RECOVERY TO WITHIN 2 MV OF EACH LEVEL BEFORE THE STEP
let victim_move_mv = 0
let recovery_ms = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran baseline find v(out$ch) at=1m
  let deviation = abs(v(out$ch) - baseline)
  let last = length(deviation) - 1
  let move_mv = 1000*vecmax(deviation)
  if deviation[last] >= 2m
    echo "step: output $ch still $&deviation[last] V from its baseline at the end"
    quit 1
  end
  let back_ms = 0
  if move_mv >= 2
    meas tran back_at when deviation=2m cross=last
    let back_ms = 1000*(back_at - 1m)
  end
  if back_ms > recovery_ms
    let recovery_ms = back_ms
  end
  if ($ch > 0) & (move_mv > victim_move_mv)
    let victim_move_mv = move_mv
  end
  echo "channel $ch: moved $&move_mv mV, back within 2 mV after $&back_ms ms"
end
meas tran vcmb_baseline find v(xdut.vcmb) at=1m
let vcmb_move_mv = 1000*vecmax(abs(v(xdut.vcmb) - vcmb_baseline))
echo "one_vcmb_move_mv = $&vcmb_move_mv"
echo "one_recovery_ms = $&recovery_ms"

echo "one_victim_move_mv = $&victim_move_mv"

* ALL SIXTEEN IN PHASE
alterparam others=1
reset
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
tran 10u 60m
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd)[0] - v(xdut.vr)[0])
let vref_mv = 1000*(v(xdut.vcmb)[0] - v(xdut.vr)[0])
let driver_offset_mv = 1000*(v(xdut.vcmb)[0] - v(vcm)[0])
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(xdut.x$ch)[0] - v(xdut.vcmb)[0])
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(xdut.vctl)[0] >= 0.1) & (v(xdut.vctl)[0] <= v(vdd)[0] - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

* MOVE AND RECOVERY TO WITHIN 2 MV OF EACH LEVEL BEFORE THE STEP
let victim_move_mv = 0
let recovery_ms = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran baseline find v(out$ch) at=1m
  let deviation = abs(v(out$ch) - baseline)
  let last = length(deviation) - 1
  let move_mv = 1000*vecmax(deviation)
  if deviation[last] >= 2m
    echo "step: output $ch still $&deviation[last] V from its baseline at the end"
    quit 1
  end
  let back_ms = 0
  if move_mv >= 2
    meas tran back_at when deviation=2m cross=last
    let back_ms = 1000*(back_at - 1m)
  end
  if back_ms > recovery_ms
    let recovery_ms = back_ms
  end
  if ($ch > 0) & (move_mv > victim_move_mv)
    let victim_move_mv = move_mv
  end
  echo "channel $ch: moved $&move_mv mV, back within 2 mV after $&back_ms ms"
end
meas tran vcmb_baseline find v(xdut.vcmb) at=1m
let vcmb_move_mv = 1000*vecmax(abs(v(xdut.vcmb) - vcmb_baseline))
echo "all_vcmb_move_mv = $&vcmb_move_mv"
echo "all_recovery_ms = $&recovery_ms"

.endc
.end
