.subckt gain_stage VDD VSS IN INN FB OUT VCM IB

* BIAS MIRROR
XDIODE IB IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/ID 20 at 100 nA, keeps the tail saturated in 0.21 V at slow
XTAIL1 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ eighteen diode units for 1.8 uA, set by the input pair's thermal noise
XTAIL2 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL3 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL4 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL5 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL6 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL7 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL8 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL9 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL10 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL11 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL12 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL13 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL14 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL15 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL16 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL17 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL18 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* INPUT PAIR
* Each side is 900 um2 in thirty units because its flicker noise sets the stage's noise. The
* well is tied to the tail so that |VGS| stays near 0.33 V at slow.
XINP1 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 29 at 30 nA, W/L 100 for 0.33 V |VGS| at slow
XINP2 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP3 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP4 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP5 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP6 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP7 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP8 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP9 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP10 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP11 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP12 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP13 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP14 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP15 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP16 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP17 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP18 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP19 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP20 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP21 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP22 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP23 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP24 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP25 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP26 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP27 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP28 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP29 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP30 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN1 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XINP
XINN2 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN3 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN4 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN5 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN6 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN7 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN8 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN9 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN10 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN11 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN12 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN13 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN14 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN15 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN16 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN17 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN18 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN19 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN20 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN21 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN22 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN23 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN24 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN25 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN26 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN27 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN28 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN29 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN30 mirror INN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD MIRROR
* Six units in series give L = 45 um, which keeps gm/ID near 8 so that the mirror adds little
* thermal or flicker noise. The mirror gate then sits near 0.44 V at tt, and XDRIVER is sized
* to a similar VGS because XLOADOUT leaves saturation at fast if FIRST sits much lower.
XLOADDIODE1 mirror mirror diode_1 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 8 at 0.9 uA, 180 um2 for flicker
XLOADDIODE2 diode_1 mirror diode_2 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE3 diode_2 mirror diode_3 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE4 diode_3 mirror diode_4 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE5 diode_4 mirror diode_5 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE6 diode_5 mirror VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT1 first mirror load_1 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XLOADDIODE
XLOADOUT2 load_1 mirror load_2 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT3 load_2 mirror load_3 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT4 load_3 mirror load_4 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT5 load_4 mirror load_5 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT6 load_5 mirror VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND STAGE
XDRIVER OUT first VSS VSS sg13_lv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gm/ID 10 at 0.7 uA, VGS 0.37 V at tt holds XLOADOUT saturated
XSOURCE1 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ seven diode units for 0.7 uA
XSOURCE2 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE3 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE4 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE5 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE6 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE7 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* COMPENSATION
* Above the Rf*Cf pole Rg loads OUT through Cf, which halves the second stage's gain and pulls
* the output pole down to about 1 MHz. The zero is therefore placed below that pole. The
* open-loop crossing then spreads from 0.47 MHz at fast to 1.5 MHz at slow, while f_high,
* which depends on the gain near 10 kHz, stays inside its limits.
XRZERO first nulling VSS rppd w=0.5u l=147u b=3 $ 300 kOhm in four legs, zero below the output pole
XCMILLER nulling OUT cap_cmim w=44u l=44u $ 2.91 pF, phase margin above 70 deg at every corner

* FEEDBACK NETWORK
* Rf is two rhigh segments of 439 kOhm, each folded once, and Rg is one segment with the same
* width and fold so that the ratio tracks. Their thermal noise is still a third of the stage's
* input noise power, so neither should grow.
XRF1 OUT feedback_mid VSS rhigh w=0.5u l=67.45u b=1 $ 439 kOhm
XRF2 feedback_mid FB VSS rhigh w=0.5u l=67.45u b=1
XRG FB VCM VSS rhigh w=0.5u l=14.23u b=1 $ 94.7 kOhm, 1 + Rf/Rg = 10.28 for 20.04 dB at 1 kHz
XCF1 FB OUT cap_cmim w=72.97u l=72.97u $ three 8.0 pF plates, 7.55 kHz with Rf at 27 C
XCF2 FB OUT cap_cmim w=72.97u l=72.97u
XCF3 FB OUT cap_cmim w=72.97u l=72.97u

* WIRE LOAD
Cw_tail tail VSS 5f
Cw_mirror mirror VSS 3f
Cw_first first VSS 3f
Cw_nulling nulling VSS 2f
Cw_diode_1 diode_1 VSS 1f
Cw_diode_2 diode_2 VSS 1f
Cw_diode_3 diode_3 VSS 1f
Cw_diode_4 diode_4 VSS 1f
Cw_diode_5 diode_5 VSS 1f
Cw_load_1 load_1 VSS 1f
Cw_load_2 load_2 VSS 1f
Cw_load_3 load_3 VSS 1f
Cw_load_4 load_4 VSS 1f
Cw_load_5 load_5 VSS 1f
Cw_feedback_mid feedback_mid VSS 2f
.ends
