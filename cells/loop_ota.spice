.subckt loop_ota VDD VSS INP INN OUT IB

* BIAS
XMB IB IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 10 nA diode, gm/ID 23, long L for mirror ratio

* TAIL
* Five diode units in series give IB/5 without a separate bias branch.
XMTA SRC IB TAIL1 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 2 nA tail sets gm1 = 61 nS for a 1 kHz unity gain with 4.9 pF
XMTB TAIL1 IB TAIL2 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTC TAIL2 IB TAIL3 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTD TAIL3 IB TAIL4 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTE TAIL4 IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIR
* Two units in series keep the gate-drain overlap narrow, so the gate current into VD stays near 1 pA.
XM1A PAIRP1 INP SRC SRC sg13_lv_pmos w=7.5u l=10u as=2.55p ad=2.55p ps=15.68u pd=15.68u    ; gm/ID 30 at 1 nA, 150 um2 for offset
XM1B STAGE1 INP PAIRP1 SRC sg13_lv_pmos w=7.5u l=10u as=2.55p ad=2.55p ps=15.68u pd=15.68u
XM2A PAIRN1 INN SRC SRC sg13_lv_pmos w=7.5u l=10u as=2.55p ad=2.55p ps=15.68u pd=15.68u
XM2B MIRROR INN PAIRN1 SRC sg13_lv_pmos w=7.5u l=10u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* LOAD MIRROR
* Twenty units in series lift VGS to about 4 UT at fast, which the low-VT NMOS needs to stay saturated at 1 nA.
XM3A MIRROR MIRROR LOADA1 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; gm/ID 30 at 1 nA, 400 um2 for offset
XM3B LOADA1 MIRROR LOADA2 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3C LOADA2 MIRROR LOADA3 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3D LOADA3 MIRROR LOADA4 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3E LOADA4 MIRROR LOADA5 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3F LOADA5 MIRROR LOADA6 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3G LOADA6 MIRROR LOADA7 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3H LOADA7 MIRROR LOADA8 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3I LOADA8 MIRROR LOADA9 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3J LOADA9 MIRROR LOADA10 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3K LOADA10 MIRROR LOADA11 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3L LOADA11 MIRROR LOADA12 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3M LOADA12 MIRROR LOADA13 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3N LOADA13 MIRROR LOADA14 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3O LOADA14 MIRROR LOADA15 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3P LOADA15 MIRROR LOADA16 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3Q LOADA16 MIRROR LOADA17 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3R LOADA17 MIRROR LOADA18 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3S LOADA18 MIRROR LOADA19 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T LOADA19 MIRROR VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4A STAGE1 MIRROR LOADB1 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4B LOADB1 MIRROR LOADB2 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4C LOADB2 MIRROR LOADB3 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4D LOADB3 MIRROR LOADB4 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4E LOADB4 MIRROR LOADB5 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4F LOADB5 MIRROR LOADB6 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4G LOADB6 MIRROR LOADB7 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4H LOADB7 MIRROR LOADB8 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4I LOADB8 MIRROR LOADB9 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4J LOADB9 MIRROR LOADB10 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4K LOADB10 MIRROR LOADB11 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4L LOADB11 MIRROR LOADB12 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4M LOADB12 MIRROR LOADB13 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4N LOADB13 MIRROR LOADB14 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4O LOADB14 MIRROR LOADB15 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4P LOADB15 MIRROR LOADB16 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4Q LOADB16 MIRROR LOADB17 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4R LOADB17 MIRROR LOADB18 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4S LOADB18 MIRROR LOADB19 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T LOADB19 MIRROR VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
XM6 OUT STAGE1 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 40 nA, gm/ID 22, W/L 10 times the load so STAGE1 rests 50 mV above MIRROR
XM7A OUT IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; four diode units, 40 nA
XM7B OUT IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7C OUT IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7D OUT IB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION
* The top plate faces STAGE1 so that the bottom plate's substrate capacitance sits on the driven output.
XCC STAGE1 OUT cap_cmim w=57u l=57u    ; 4.9 pF

.ends
