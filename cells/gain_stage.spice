.subckt gain_stage VDD VSS IN INN FB OUT VCM IB

* BIAS MIRROR
XDIODE IB IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/ID 20 at 100 nA, keeps the tail saturated in 0.19 V at slow
XTAIL1 tail IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twelve diode units for 1.2 uA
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

* INPUT PAIR
* Each side is 300 um2 in ten units because its flicker noise sets the stage's noise. The
* well is tied to the tail so that |VGS| stays near 0.35 V at slow.
XINP1 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 29 at 60 nA, W/L 33 for 0.35 V |VGS| at slow
XINP2 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP3 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP4 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP5 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP6 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP7 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP8 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP9 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XINP10 first IN tail tail sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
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

* LOAD MIRROR
* Three units in series give L = 22.5 um. Lower gm/ID would cut the flicker further, but the
* mirror must stay saturated at the second stage's VGS (0.2 V at fast).
XLOADDIODE1 mirror mirror diode_upper VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 12 at 0.6 uA, 90 um2 for flicker
XLOADDIODE2 diode_upper mirror diode_lower VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADDIODE3 diode_lower mirror VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT1 first mirror load_upper VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XLOADDIODE
XLOADOUT2 load_upper mirror load_lower VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADOUT3 load_lower mirror VSS VSS sg13_lv_nmos w=4u l=7.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND STAGE
XDRIVER OUT first VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/ID 19.5 at 0.7 uA, VGS high enough for the mirror
XSOURCE1 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ seven diode units for 0.7 uA
XSOURCE2 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE3 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE4 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE5 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE6 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSOURCE7 OUT IB VDD VDD sg13_lv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* COMPENSATION
* The nulling resistor is rppd rather than rhigh because its 10 % spread and small temperature
* coefficient follow 1/gm of XDRIVER more closely. At 142 kOhm the zero sits near the output pole.
XRZERO first nulling VSS rppd w=0.5u l=69.5u b=3 $ 142 kOhm in four legs
XCMILLER nulling OUT cap_cmim w=36u l=36u $ 1.95 pF for 0.8 to 1.3 MHz GBW with 17 uS input gm

* FEEDBACK NETWORK
* Rf is four rhigh segments of 550 kOhm, each folded once. The 0.5 um width keeps 2.2 MOhm to
* 680 um of length, and no DC current flows, so the narrow strip adds no flicker noise. Rg is
* one segment with the same width and fold so that the ratio tracks.
XRF1 OUT feedback_a VSS rhigh w=0.5u l=84.5u b=1 $ 550 kOhm
XRF2 feedback_a feedback_b VSS rhigh w=0.5u l=84.5u b=1
XRF3 feedback_b feedback_c VSS rhigh w=0.5u l=84.5u b=1
XRF4 feedback_c FB VSS rhigh w=0.5u l=84.5u b=1
XRG FB VCM VSS rhigh w=0.5u l=36.47u b=1 $ 239 kOhm, 1 + Rf/Rg = 10.21 for 20.04 dB at 1 kHz
XCF1 FB OUT cap_cmim w=56.47u l=56.47u $ two 4.79 pF plates, 7.55 kHz with Rf at 27 C
XCF2 FB OUT cap_cmim w=56.47u l=56.47u

* WIRE LOAD
Cw_tail tail VSS 3f
Cw_mirror mirror VSS 3f
Cw_first first VSS 3f
Cw_nulling nulling VSS 2f
Cw_diode_upper diode_upper VSS 1f
Cw_diode_lower diode_lower VSS 1f
Cw_load_upper load_upper VSS 1f
Cw_load_lower load_lower VSS 1f
Cw_feedback_a feedback_a VSS 2f
Cw_feedback_b feedback_b VSS 2f
Cw_feedback_c feedback_c VSS 2f
.ends
