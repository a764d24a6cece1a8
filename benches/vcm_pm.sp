goanna-bridge VCM driver loop bench
.include cells/vcm_driver.spice
.include cells/gain_stage.spice
.param vprobe=1 iprobe=0 itest=0

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VIDD vdd vdd_driver 0
VCMS vcms 0 {vdd/2}
RCM vcms in 1k
IB vdd ibias 200n

* IB DIODE AS IN HP_BIAS
XIDT1 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT2 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT3 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT4 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT5 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT6 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT7 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT8 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT9 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT10 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDT11 ibias ibias idiode 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDB1 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB2 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB3 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB4 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB5 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB6 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB7 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB8 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB9 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB10 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDB11 idiode ibias 0 0 sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOAD
* The load is the sixteen gain stages themselves, not their Rg as resistors to VCM. Each Rg ends on its
* stage's FB, which that stage holds only below its own crossing (0.3 to 0.6 MHz). Near the driver's
* crossing the load is much lighter than 5.92 kOhm, which raises the output stage's gain and the loop's
* crossing. The stages' inputs sit on RET, the buffer's low-impedance output.
VRET ret 0 {vdd/2}
XG1 vdd 0 ret fb1 fb1 gout1 out ibg1 gain_stage
IBG1 ibg1 0 100n
CG1 gout1 0 1p
CWF1 fb1 0 3f
XG2 vdd 0 ret fb2 fb2 gout2 out ibg2 gain_stage
IBG2 ibg2 0 100n
CG2 gout2 0 1p
CWF2 fb2 0 3f
XG3 vdd 0 ret fb3 fb3 gout3 out ibg3 gain_stage
IBG3 ibg3 0 100n
CG3 gout3 0 1p
CWF3 fb3 0 3f
XG4 vdd 0 ret fb4 fb4 gout4 out ibg4 gain_stage
IBG4 ibg4 0 100n
CG4 gout4 0 1p
CWF4 fb4 0 3f
XG5 vdd 0 ret fb5 fb5 gout5 out ibg5 gain_stage
IBG5 ibg5 0 100n
CG5 gout5 0 1p
CWF5 fb5 0 3f
XG6 vdd 0 ret fb6 fb6 gout6 out ibg6 gain_stage
IBG6 ibg6 0 100n
CG6 gout6 0 1p
CWF6 fb6 0 3f
XG7 vdd 0 ret fb7 fb7 gout7 out ibg7 gain_stage
IBG7 ibg7 0 100n
CG7 gout7 0 1p
CWF7 fb7 0 3f
XG8 vdd 0 ret fb8 fb8 gout8 out ibg8 gain_stage
IBG8 ibg8 0 100n
CG8 gout8 0 1p
CWF8 fb8 0 3f
XG9 vdd 0 ret fb9 fb9 gout9 out ibg9 gain_stage
IBG9 ibg9 0 100n
CG9 gout9 0 1p
CWF9 fb9 0 3f
XG10 vdd 0 ret fb10 fb10 gout10 out ibg10 gain_stage
IBG10 ibg10 0 100n
CG10 gout10 0 1p
CWF10 fb10 0 3f
XG11 vdd 0 ret fb11 fb11 gout11 out ibg11 gain_stage
IBG11 ibg11 0 100n
CG11 gout11 0 1p
CWF11 fb11 0 3f
XG12 vdd 0 ret fb12 fb12 gout12 out ibg12 gain_stage
IBG12 ibg12 0 100n
CG12 gout12 0 1p
CWF12 fb12 0 3f
XG13 vdd 0 ret fb13 fb13 gout13 out ibg13 gain_stage
IBG13 ibg13 0 100n
CG13 gout13 0 1p
CWF13 fb13 0 3f
XG14 vdd 0 ret fb14 fb14 gout14 out ibg14 gain_stage
IBG14 ibg14 0 100n
CG14 gout14 0 1p
CWF14 fb14 0 3f
XG15 vdd 0 ret fb15 fb15 gout15 out ibg15 gain_stage
IBG15 ibg15 0 100n
CG15 gout15 0 1p
CWF15 fb15 0 3f
XG16 vdd 0 ret fb16 fb16 gout16 out ibg16 gain_stage
IBG16 ibg16 0 100n
CG16 gout16 0 1p
CWF16 fb16 0 3f
IRREF out 0 200n
CWIRE out 0 250f
ITEST 0 out dc 0 ac {itest}

* DRIVER, LOOP BROKEN AT THE INVERTING INPUT
* VPROBE carries the series voltage injection and IPROBE the shunt current injection, as in the other
* loop benches. With both off the loop is closed exactly as in vcm_driver, and ITEST reads its output
* impedance.
XAMP vdd_driver 0 in inn out ibias vcm_amplifier
VPROBE inn out dc 0 ac {vprobe}
IPROBE 0 inn dc 0 ac {iprobe}

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
* SERIES INJECTION
* Each operating point is a 20 ms power-on from zero, as in the other loop benches, and each analysis is
* checked on the point that it used.
optran 0 0 0 10u 20m 0
ac dec 50 10 100meg
set analysis_plot = $curplot
setplot previous
let out_offset_mv = 0
let out_offset_mv = 1000*(v(out) - v(in))
if abs(out_offset_mv) > 20
  echo "operating point is off: OUT is $&out_offset_mv mV from IN"
  quit 1
end
setplot $analysis_plot
let series_node = v(inn)
set first_run = $curplot

* SHUNT INJECTION
alterparam vprobe=0
alterparam iprobe=1
reset
optran 0 0 0 10u 20m 0
ac dec 50 10 100meg
set analysis_plot = $curplot
setplot previous
let out_offset_mv = 0
let out_offset_mv = 1000*(v(out) - v(in))
if abs(out_offset_mv) > 20
  echo "operating point is off: OUT is $&out_offset_mv mV from IN"
  quit 1
end
setplot $analysis_plot
let shunt_current = -i(vprobe)

* RETURN RATIO
let voltage_gain = 1/{$first_run}.series_node - 1
let current_gain = -shunt_current/(shunt_current + 1)
let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ugb_hz = -1
let phase_at_ugb = 0
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_phase when loop_db=0 fall=1
meas ac loop_start_db find loop_db at=10
if ugb_hz > 0
  let pm_deg = 180 + phase_at_ugb
  echo "pm_deg = $&pm_deg"
  echo "ugb_hz = $&ugb_hz"
  echo "loop_start_db = $&loop_start_db"
else
  echo "loop gain crossing not found"
  quit 1
end

* CLOSED LOOP
alterparam iprobe=0
alterparam itest=1
reset
optran 0 0 0 10u 20m 0
ac dec 50 10 100meg
set analysis_plot = $curplot
setplot previous
let out_offset_mv = 0
let out_offset_mv = 1000*(v(out) - v(in))
if abs(out_offset_mv) > 20
  echo "operating point is off: OUT is $&out_offset_mv mV from IN"
  quit 1
end
let idd_ua = 1e6*i(vidd)
echo "idd_ua = $&idd_ua"
echo "out_offset_mv = $&out_offset_mv"
setplot $analysis_plot
let zout = mag(v(out))
meas ac zout_ohm_100 find zout at=100
meas ac zout_ohm_1k find zout at=1k
meas ac zout_ohm_5k find zout at=5k
echo "zout_ohm_100 = $&zout_ohm_100"
echo "zout_ohm_1k = $&zout_ohm_1k"
echo "zout_ohm_5k = $&zout_ohm_5k"

* OUTPUT NOISE, 100 HZ TO 5 KHZ
* The 10 Hz grid ends on 5 kHz and is integrated by the trapezoid, as in the noise bench. ITEST is only
* the analysis's reference source, because VCMS has no AC value. The figure is the density at OUT.
noise v(out) itest lin 491 100 5k
setplot previous
set spectrum_plot = $curplot
setplot previous
let out_offset_mv = 0
let out_offset_mv = 1000*(v(out) - v(in))
if abs(out_offset_mv) > 20
  echo "operating point is off: OUT is $&out_offset_mv mV from IN"
  quit 1
end
setplot $spectrum_plot
let density = onoise_spectrum*onoise_spectrum
let last = length(density) - 1
let band = (mean(density)*length(density) - (density[0] + density[last])/2)*(frequency[1] - frequency[0])
let noise_uvrms = 1e6*sqrt(band)
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
