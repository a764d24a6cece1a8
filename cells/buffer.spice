.subckt buffer VDD VSS IN INN OUT IB

* BIAS
XMB IB IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; 100 nA diode, gm/ID 23

* TAIL
XMTA SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; eighteen diode units, 1.8 uA, gm/ID 23 so it saturates below 0.12 V
XMTB SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTC SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTD SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTE SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTF SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTG SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTH SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTI SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTJ SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTK SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTL SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTM SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTN SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTO SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTP SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTQ SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTR SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INPUT PAIR
* The pair area is a compromise. Flicker falls with area, but the shot noise of the IN gate tunnelling
* current grows with it, and the 80 MOhm node X turns that current noise into voltage.
* At L = 4 um the overlap tunnelling from STAGE1 into the IN gate offsets most of the channel tunnelling
* out of it, so IN leaks 30 pA at most at tt, slow and fast. Shorter units add overlap capacitance at X.
XM1A STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; gm/ID 29 at 36 nA a unit, 1000 um2 a side
XM1B STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1C STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1D STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1E STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1F STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1G STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1H STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1I STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1J STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1K STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1L STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1M STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1N STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1O STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1P STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1Q STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1R STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1S STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1T STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1U STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1V STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1W STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1X STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1Y STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2A MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2B MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2C MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2D MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2E MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2F MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2G MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2H MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2I MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2J MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2K MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2L MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2M MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2N MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2O MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2P MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2Q MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2R MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2S MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2T MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2U MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2V MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2W MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2X MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2Y MIRROR INN SRC SRC sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD MIRROR
XM3A MIRROR MIRROR LOADA1 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; four in series, gm/ID 6.5 at 0.9 uA, 120 um2 for flicker
XM3B LOADA1 MIRROR LOADA2 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3C LOADA2 MIRROR LOADA3 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3D LOADA3 MIRROR VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4A STAGE1 MIRROR LOADB1 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4B LOADB1 MIRROR LOADB2 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4C LOADB2 MIRROR LOADB3 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4D LOADB3 MIRROR VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SECOND STAGE
* XM6 is kept narrow and long so that STAGE1 sits near MIRROR and the low gm/ID load stays saturated.
XM6 OUT STAGE1 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 0.5 uA, gm/ID 10
XM7A OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; five diode units, 0.5 uA
XM7B OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7C OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7D OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7E OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMPENSATION
* The nulling resistor is rppd because the 25 % corner spread of rhigh moves the zero off the output pole.
* Rz sits just above 1/gm2 of XM6. At 310 kOhm the zero lifted the loop gain into a plateau and the
* follower crossed at 850 kHz at slow with 43 deg; below about 220 kOhm the zero moves to the right half-plane.
* Cc is large because the first-stage gm has nearly doubled and unity gain must stay below the load
* mirror pole near 1 MHz.
XRZ STAGE1 COMP VSS rppd w=0.5u l=495u b=0    ; 260 kOhm, set in the whole circuit for the gain stage's light input load
XCC COMP OUT cap_cmim w=105u l=105u    ; 16.5 pF, unity gain 0.28 MHz at tt

* WIRE LOAD
Cw_SRC SRC VSS 5f
Cw_STAGE1 STAGE1 VSS 5f
Cw_MIRROR MIRROR VSS 5f
Cw_COMP COMP VSS 3f
Cw_LOADA1 LOADA1 VSS 1f
Cw_LOADA2 LOADA2 VSS 1f
Cw_LOADA3 LOADA3 VSS 1f
Cw_LOADB1 LOADB1 VSS 1f
Cw_LOADB2 LOADB2 VSS 1f
Cw_LOADB3 LOADB3 VSS 1f

.ends
