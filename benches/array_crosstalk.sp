goanna-bridge array crosstalk bench
* written by benches/array_benches.py
.include benches/array16_blocks.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n
VDD_BIAS vdd vdd_bias 0
VDD_LOOP vdd vdd_loop 0
VDD_VCM vdd vdd_vcm 0
VDD_CH vdd vdd_ch 0
VVCMB vcmb_out vcmb 0
VLOOP_OUT loop_out vctl 0

* INPUTS AND LOADS
VSIG sig vcms dc 0 ac 0.01
* CHANNEL 0 AT 200 MVPP OUT, THE OTHERS IDLE
* 10 mV at the input gives 200 mVpp out at 1 kHz. The run is small-signal, so the ratio holds at any level.
RSIG0 sig in0 10k
RSIG1 vcms in1 10k
RSIG2 vcms in2 10k
RSIG3 vcms in3 10k
RSIG4 vcms in4 10k
RSIG5 vcms in5 10k
RSIG6 vcms in6 10k
RSIG7 vcms in7 10k
RSIG8 vcms in8 10k
RSIG9 vcms in9 10k
RSIG10 vcms in10 10k
RSIG11 vcms in11 10k
RSIG12 vcms in12 10k
RSIG13 vcms in13 10k
RSIG14 vcms in14 10k
RSIG15 vcms in15 10k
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
* OPERATING POINT
* Newton starts from the settled node voltages that the deck includes, taken at the run's supply. There is
* no gmin or source stepping, and ngspice's transient fallback ramps the supply over its 10 us, which leaves
* X far from VCMB: a Newton that fails stops the run at the check of the analysis's own operating point,
* rather than handing the analysis a point that only looks balanced.
optran 1 0 0 100n 10u 10u
ac dec 50 100 10k
set analysis_plot = $curplot
setplot previous
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcmb) - v(vr))
let driver_offset_mv = 1000*(v(vcmb) - v(vcm))
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(x$ch) - v(vcmb))
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(vctl) >= 0.1) & (v(vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

setplot $analysis_plot

* WORST VICTIM AND THE DRIVER'S OUTPUT IMPEDANCE
* The driver's output current passes VVCMB, so VCMB over that current is the impedance that every Rg
* return sees.
let zout = mag(v(vcmb)/i(vvcmb))
let aggressor = mag(v(out0))
let victim = mag(v(out1))
foreach ch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let victim = victim + (mag(v(out$ch)) - victim)*(mag(v(out$ch)) gt victim)
end
let isolation = db(aggressor/victim)
foreach frequency 200 1k 5k
  meas ac isolation_at find isolation at=$frequency
  meas ac zout_at find zout at=$frequency
  meas ac aggressor_at find aggressor at=$frequency
  let isolation_db = isolation_at
  let zout_ohm = zout_at
  let aggressor_mvpp = 2000*aggressor_at
  echo "frequency $frequency"
  echo "isolation_db = $&isolation_db"
  echo "zout_ohm = $&zout_ohm"
  echo "aggressor_mvpp = $&aggressor_mvpp"
end
.endc
.end
