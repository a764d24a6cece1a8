goanna-bridge VCM driver loop bench
.include cells/vcm_driver.spice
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
* The sixteen Rg returns end on inverting inputs that their own loops hold at VCM.
VRET ret 0 {vdd/2}
RG1 out ret 94.7k
RG2 out ret 94.7k
RG3 out ret 94.7k
RG4 out ret 94.7k
RG5 out ret 94.7k
RG6 out ret 94.7k
RG7 out ret 94.7k
RG8 out ret 94.7k
RG9 out ret 94.7k
RG10 out ret 94.7k
RG11 out ret 94.7k
RG12 out ret 94.7k
RG13 out ret 94.7k
RG14 out ret 94.7k
RG15 out ret 94.7k
RG16 out ret 94.7k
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
