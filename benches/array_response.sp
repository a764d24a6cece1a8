goanna-bridge array response bench
* written by benches/array_benches.py
.include cells/goanna_array16.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* EVERY CHANNEL FROM ONE SOURCE
VSIG sig vcms dc 0 ac 1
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
ac dec 50 1 100k
set analysis_plot = $curplot
setplot previous
* The replica loop as in the single channel, every channel's X within 20 mV of VCMB, and the driver's
* output within 20 mV of the VCM pin. A vector that fails to evaluate leaves balanced at 0.
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(xdut.vcmb) - v(xdut.vr))
let driver_offset_mv = 1000*(v(xdut.vcmb) - v(vcm))
let x_offset_mv = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x_channel_mv = 1000*abs(v(xdut.x$ch) - v(xdut.vcmb))
  if x_channel_mv > x_offset_mv
    let x_offset_mv = x_channel_mv
  end
end
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (x_offset_mv <= 20) & (abs(driver_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X up to $&x_offset_mv mV from VCMB, VCMB $&driver_offset_mv mV from VCM"
  quit 1
end
echo "loop_error_mv = $&loop_error_mv"
echo "x_offset_mv = $&x_offset_mv"
echo "driver_offset_mv = $&driver_offset_mv"

setplot $analysis_plot

* CORNERS OF EVERY CHANNEL
let channels_in_band = 0
foreach ch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mag_out = mag(v(out$ch))
  meas ac gain_1k find mag_out at=1k
  let corner_level = gain_1k/sqrt(2)
  let f_low_raw = -1
  let f_high_raw = -1
  meas ac f_low_raw when mag_out=corner_level cross=1
  meas ac f_high_raw when mag_out=corner_level cross=last
  if (f_low_raw > 0) & (f_high_raw > f_low_raw)
    let f_low_hz = f_low_raw
    let f_high_hz = f_high_raw
    let gain_1k_db = 20*log10(gain_1k)
    let channels_in_band = channels_in_band + ((f_low_hz >= 60) & (f_low_hz <= 160))
    echo "channel $ch"
    echo "f_low_hz = $&f_low_hz"
    echo "f_high_hz = $&f_high_hz"
    echo "gain_1k_db = $&gain_1k_db"
  else
    echo "response: corner search failed on channel $ch"
    quit 1
  end
end
let array_in_band = channels_in_band = 16
echo "channels_in_band = $&channels_in_band"
echo "array_in_band = $&array_in_band"
.endc
.end
