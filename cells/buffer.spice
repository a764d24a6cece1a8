.subckt buffer VDD VSS IN INN OUT IB

* BIAS
XMB IB IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; 100 nA diode, gm/ID 23

* TAIL
XMTA SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; ten diode units, 1.0 uA, gm/ID 23 so it saturates below 0.12 V
XMTB SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTC SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTD SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTE SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTF SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTG SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTH SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTI SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMTJ SRC IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INPUT PAIR
* Flicker, not offset, sets the pair area. At L = 5 um the channel tunnelling out of the IN gate and the
* overlap tunnelling from STAGE1 into it nearly cancel at the fast corner only, elsewhere IN leaks 10 to 30 pA.
XM1A STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; gm/ID 29 at 33 nA a unit, 750 um2 a side for flicker
XM1B STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1C STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1D STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1E STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1F STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1G STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1H STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1I STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1J STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1K STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1L STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1M STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1N STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1O STAGE1 IN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2A MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2B MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2C MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2D MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2E MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2F MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2G MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2H MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2I MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2J MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2K MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2L MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2M MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2N MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2O MIRROR INN SRC SRC sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD MIRROR
XM3A MIRROR MIRROR LOADA1 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; gm/ID 8 at 0.5 uA, 45 um2, low gm/ID for noise
XM3B LOADA1 MIRROR LOADA2 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3C LOADA2 MIRROR VSS VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4A STAGE1 MIRROR LOADB1 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4B LOADB1 MIRROR LOADB2 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4C LOADB2 MIRROR VSS VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* SECOND STAGE
* XM6 is kept narrow and long so that STAGE1 stays above the saturation voltage of the low gm/ID load.
XM6 OUT STAGE1 VSS VSS sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 0.5 uA, gm/ID 13
XM7A OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; five diode units, 0.5 uA
XM7B OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7C OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7D OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM7E OUT IB VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMPENSATION
* The nulling resistor is rppd because the 25 % corner spread of rhigh moves the zero off the output pole.
XRZ STAGE1 COMP VSS rppd w=0.5u l=640u b=0    ; 330 kOhm, zero near the 5 pF output pole
XCC COMP OUT cap_cmim w=60u l=60u    ; 5.4 pF, unity gain 0.37 MHz at tt

* WIRE LOAD
Cw_SRC SRC VSS 5f
Cw_STAGE1 STAGE1 VSS 5f
Cw_MIRROR MIRROR VSS 5f
Cw_COMP COMP VSS 3f
Cw_LOADA1 LOADA1 VSS 1f
Cw_LOADA2 LOADA2 VSS 1f
Cw_LOADB1 LOADB1 VSS 1f
Cw_LOADB2 LOADB2 VSS 1f

.ends
