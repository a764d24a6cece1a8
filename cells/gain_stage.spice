.subckt gain_stage VDD VSS IN INN FB OUT VCM IB

* BIAS MIRROR
XDIODE IB IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; gm/ID 20 at 100 nA, keeps the tail saturated in 0.21 V at slow
XTAIL1 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; eighteen diode units for 1.8 uA, set by the input pair's thermal noise
XTAIL2 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL3 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL4 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL5 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL6 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL7 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL8 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL9 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL10 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL11 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL12 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL13 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL14 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL15 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL16 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL17 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XTAIL18 TAIL IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* INPUT PAIR
* Each side is 900 um2 in thirty units because its flicker noise sets the stage's noise. The
* well is tied to the tail so that |VGS| stays near 0.33 V at slow.
XINP1 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; gm/ID 29 at 30 nA, W/L 100 for 0.33 V |VGS| at slow
XINP2 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP3 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP4 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP5 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP6 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP7 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP8 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP9 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP10 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP11 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP12 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP13 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP14 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP15 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP16 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP17 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP18 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP19 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP20 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP21 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP22 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP23 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP24 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP25 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP26 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP27 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP28 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP29 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP30 FIRST IN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN1 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; matches XINP
XINN2 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN3 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN4 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN5 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN6 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN7 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN8 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN9 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN10 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN11 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN12 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN13 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN14 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN15 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN16 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN17 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN18 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN19 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN20 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN21 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN22 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN23 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN24 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN25 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN26 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN27 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN28 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN29 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINN30 MIRROR INN TAIL TAIL sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD MIRROR
* Six units in series give L = 45 um, which keeps gm/ID near 8 so that the mirror adds little
* thermal or flicker noise. The mirror gate then sits near 0.44 V at tt, and XDRIVER is sized
* to a similar VGS because XLOADOUT leaves saturation at fast if FIRST sits much lower.
XLOADDIODE1 MIRROR MIRROR DIODE_1 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; gm/ID 8 at 0.9 uA, 180 um2 for flicker
XLOADDIODE2 DIODE_1 MIRROR DIODE_2 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE3 DIODE_2 MIRROR DIODE_3 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE4 DIODE_3 MIRROR DIODE_4 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE5 DIODE_4 MIRROR DIODE_5 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE6 DIODE_5 MIRROR VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT1 FIRST MIRROR LOAD_1 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; matches XLOADDIODE
XLOADOUT2 LOAD_1 MIRROR LOAD_2 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT3 LOAD_2 MIRROR LOAD_3 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT4 LOAD_3 MIRROR LOAD_4 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT5 LOAD_4 MIRROR LOAD_5 VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT6 LOAD_5 MIRROR VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND STAGE
XDRIVER OUT FIRST VSS VSS sg13_lv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; gm/ID 10 at 0.7 uA, VGS 0.37 V at tt holds XLOADOUT saturated
XSOURCE1 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; seven diode units for 0.7 uA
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
XRZERO FIRST NULLING VSS rppd w=0.5u l=147u b=3    ; 300 kOhm in four legs, zero below the output pole
XCMILLER NULLING OUT cap_cmim w=44u l=44u    ; 2.91 pF, phase margin above 60 deg at every corner

* FEEDBACK NETWORK
* Rf is two rhigh segments of 439 kOhm, each folded once, and Rg is one segment with the same
* width and fold so that the ratio tracks. Their thermal noise is still a third of the stage's
* input noise power, so neither should grow.
XRF1 OUT FEEDBACK_MID VSS rhigh w=0.5u l=67.45u b=1    ; 439 kOhm
XRF2 FEEDBACK_MID FB VSS rhigh w=0.5u l=67.45u b=1
XRG FB VCM VSS rhigh w=0.5u l=14.23u b=1    ; 94.7 kOhm, 1 + Rf/Rg = 10.28 for 20.04 dB at 1 kHz
XCF1 FB OUT cap_cmim w=72.97u l=72.97u    ; three 8.0 pF plates, 7.55 kHz with Rf at 27 C
XCF2 FB OUT cap_cmim w=72.97u l=72.97u
XCF3 FB OUT cap_cmim w=72.97u l=72.97u

* WIRE LOAD
Cw_TAIL TAIL VSS 5f
Cw_MIRROR MIRROR VSS 3f
Cw_FIRST FIRST VSS 3f
Cw_NULLING NULLING VSS 2f
Cw_DIODE_1 DIODE_1 VSS 1f
Cw_DIODE_2 DIODE_2 VSS 1f
Cw_DIODE_3 DIODE_3 VSS 1f
Cw_DIODE_4 DIODE_4 VSS 1f
Cw_DIODE_5 DIODE_5 VSS 1f
Cw_LOAD_1 LOAD_1 VSS 1f
Cw_LOAD_2 LOAD_2 VSS 1f
Cw_LOAD_3 LOAD_3 VSS 1f
Cw_LOAD_4 LOAD_4 VSS 1f
Cw_LOAD_5 LOAD_5 VSS 1f
Cw_FEEDBACK_MID FEEDBACK_MID VSS 2f
.ends
