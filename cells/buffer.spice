.subckt buffer VDD VSS IN INN OUT IB

* SIZES
.param wpair=10u lpair=5u      ; input unit, 75 nA at VGS 0.05 to 0.16 V, twelve a side
.param wlong=1u llong=10u      ; NMOS mirror segment, two in series per unit, 100 nA a unit
.param wcas=10u lcas=1u        ; cascode half of each NMOS mirror unit
.param wbias=2u lbias=10u      ; PMOS bias segment, two in series, gm/ID near 11 at 100 nA
.param wload=10u lload=10u     ; load segment, two in parallel by two in series a side

* PMOS BIAS
XMB1 IB IB BM VDD sg13_lv_pmos w={wbias} l={lbias} as={wbias*0.34u} ad={wbias*0.34u} ps={2*(wbias+0.34u)} pd={2*(wbias+0.34u)}    ; 100 nA diode for the sink from hp_core
XMB2 BM IB VDD VDD sg13_lv_pmos w={wbias} l={lbias} as={wbias*0.34u} ad={wbias*0.34u} ps={2*(wbias+0.34u)} pd={2*(wbias+0.34u)}
XMC1 NBIAS IB CM VDD sg13_lv_pmos w={wbias} l={lbias} as={wbias*0.34u} ad={wbias*0.34u} ps={2*(wbias+0.34u)} pd={2*(wbias+0.34u)}    ; 1:1 copy into the NMOS diode
XMC2 CM IB VDD VDD sg13_lv_pmos w={wbias} l={lbias} as={wbias*0.34u} ad={wbias*0.34u} ps={2*(wbias+0.34u)} pd={2*(wbias+0.34u)}

* NMOS DIODE
* Every NMOS mirror unit is self-cascoded as in hp_core, because the tail sits at 0.4 to 0.6 V and
* plain 1/10 units copied 15 % high against the diode's 0.2 V.
XNBC NBIAS NBIAS NC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XNBU NC NBIAS NM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XNBL NM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}

* TAIL, EIGHTEEN UNITS
* The tail's current noise moves SRC and reaches X through the pair's gate capacitance, so the
* units run at gm/ID near 14 rather than in weak inversion.
XMTC1 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC2 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC3 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC4 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC5 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC6 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC7 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC8 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC9 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC10 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC11 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC12 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC13 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC14 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC15 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC16 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC17 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTC18 SRC NBIAS TC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMTU1 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU2 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU3 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU4 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU5 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU6 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU7 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU8 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU9 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU10 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU11 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU12 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU13 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU14 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU15 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU16 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU17 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTU18 TC NBIAS TM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL1 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL2 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL3 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL4 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL5 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL6 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL7 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL8 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL9 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL10 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL11 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL12 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL13 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL14 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL15 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL16 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL17 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XMTL18 TM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}

* INPUT PAIR
* NMOS because at 75 nA a unit it sits at |VGS| of 0.05 to 0.16 V, where it tunnels far less
* into IN than a PMOS unit does at its 0.2 to 0.3 V. The pair sits in an isolated p-well tied to SRC,
* so that its gate-to-body capacitance follows X instead of loading it.
XM1A STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1B STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1C STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1D STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1E STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1F STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1G STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1H STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1I STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1J STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1K STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM1L STAGE1 IN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2A MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2B MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2C MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2D MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2E MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2F MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2G MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2H MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2I MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2J MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2K MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XM2L MIRROR INN SRC SRC sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}

XISO SRC VDD VSS isolbox l=45u w=80u    ; encloses 6 x 6 units of 5.68 x 10.36 um (two dummy rows) and the SRC tap ring, 44.7 x 79.6 um with its 1.05 um ring

* LOAD MIRROR
* W/L 1 at 0.9 uA is as low a gm/ID as the pair's drain headroom allows at fs and 1.08 V (0.12 V at
* 50 C). More area per side lowers its flicker but pulls the mirror pole under the loop crossing.
XM3A MIRROR MIRROR LOADA VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM3B MIRROR MIRROR LOADA VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM3C LOADA MIRROR VDD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM3D LOADA MIRROR VDD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM4A STAGE1 MIRROR LOADB VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM4B STAGE1 MIRROR LOADB VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM4C LOADB MIRROR VDD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XM4D LOADB MIRROR VDD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}

* SECOND STAGE
* XM6 carries the load's current density, so STAGE1 sits at MIRROR and the IN side's drain stays
* as low as the load allows. A larger XM6 moved STAGE1 up by 0.13 V at fast, which doubled the
* drain overlap tunnelling into IN and gave 2.9 mV of systematic offset.
XM6 OUT STAGE1 VDD VDD sg13_lv_pmos w=2.2u l=5u as=0.748p ad=0.748p ps=5.08u pd=5.08u    ; 0.4 uA, gm/ID near 12
XM7C1 OUT NBIAS SC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; four units, 0.4 uA
XM7C2 OUT NBIAS SC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XM7C3 OUT NBIAS SC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XM7C4 OUT NBIAS SC VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XM7U1 SC NBIAS SM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7U2 SC NBIAS SM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7U3 SC NBIAS SM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7U4 SC NBIAS SM VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7L1 SM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7L2 SM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7L3 SM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}
XM7L4 SM NBIAS VSS VSS sg13_lv_nmos w={wlong} l={llong} as={wlong*0.34u} ad={wlong*0.34u} ps={2*(wlong+0.34u)} pd={2*(wlong+0.34u)}

* COMPENSATION
* Rz must stay above 1/gm of XM6, which holds at 198 to 215 kOhm over the corners, and within about
* 90 kOhm of it, or the loop gain flattens into a plateau and crosses late. rppd moves by 10 % with its
* own corner, so Rz is centred in that window, and Cc is 29 pF because the window widens as the
* crossing falls.
XRZ STAGE1 COMP VSS rppd w=0.5u l=487u b=0    ; 248 kOhm typical, 222 to 273 kOhm over the corners
XCC COMP OUT buffer_miller

* WIRE LOAD
Cw_SRC SRC VSS 5f
Cw_STAGE1 STAGE1 VSS 5f
Cw_MIRROR MIRROR VSS 5f
Cw_COMP COMP VSS 3f
Cw_NBIAS NBIAS VSS 3f
Cw_BM BM VSS 1f
Cw_CM CM VSS 1f
Cw_NC NC VSS 1f
Cw_NM NM VSS 1f
Cw_TC TC VSS 3f
Cw_TM TM VSS 3f
Cw_SC SC VSS 1f
Cw_SM SM VSS 1f
Cw_LOADA LOADA VSS 2f
Cw_LOADB LOADB VSS 2f

.ends buffer

* The kit allows at most 5625 um2 of MIM in one device, so the Miller capacitor is four plates in one
* instance.
.subckt buffer_miller TOP BOTTOM
XCC1 TOP BOTTOM cap_cmim w=70u l=70u    ; 7.35 pF each
XCC2 TOP BOTTOM cap_cmim w=70u l=70u
XCC3 TOP BOTTOM cap_cmim w=70u l=70u
XCC4 TOP BOTTOM cap_cmim w=70u l=70u
.ends buffer_miller
