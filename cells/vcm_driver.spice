.subckt vcm_driver VDD VSS IN OUT IB
XAMP VDD VSS IN OUT OUT IB vcm_amplifier
.ends vcm_driver

* The loop bench breaks the follower at INN, which vcm_driver ties to OUT.
.subckt vcm_amplifier VDD VSS IN INN OUT IB

* SIZES
.param wmir=0.5u lmir=10u      ; IB copy, long half as in hp_bias
.param wcas=1u lcas=1u         ; IB copy, cascode half as in hp_bias
.param wpb=2u lpb=10u          ; PMOS bias unit, 18 nA at 0.34 V
.param wtail=2u ltail=5u       ; tail unit, 95 nA, 39 of them for 3.71 uA at tt
.param wpair=14u lpair=7u      ; input unit, lower half, W/L 2 keeps it in weak inversion, twice the area of 10/5 for half the flicker
.param wptop=40u lptop=1u      ; input unit, upper half, S 20 times the lower half
.param wnc=10u lnc=2u          ; NMOS cascode unit
.param wload=20u lload=4u      ; load unit, 0.45 uA at 0.37 V, four times the area of 10/2 for a quarter of the flicker
.param wpc=10u lpc=1u          ; PMOS cascode unit
.param wstack=0.5u lstack=4u   ; class-AB diode stacks
.param wfl=0.5u lfl=2u         ; floating class-AB pair
.param wout=1u lout=2u         ; output unit, PMOS and NMOS

* IB COPIES
XUPC1 PBIAS IB UPM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; four units, 73 nA into the PMOS bias diode
XUPC2 PBIAS IB UPM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUPC3 PBIAS IB UPM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUPC4 PBIAS IB UPM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUPL1 UPM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUPL2 UPM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUPL3 UPM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUPL4 UPM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUSC1 GATE_N IB USM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; four units, 73 nA out of the floating class-AB pair
XUSC2 GATE_N IB USM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUSC3 GATE_N IB USM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUSC4 GATE_N IB USM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUSL1 USM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUSL2 USM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUSL3 USM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUSL4 USM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUBC1 BIAS_P IB UBM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; two units, 36 nA through the PMOS diode stack
XUBC2 BIAS_P IB UBM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUBL1 UBM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUBL2 UBM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUKC1 PCAS IB UKM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; two units, 36 nA through the PMOS cascode bias
XUKC2 PCAS IB UKM VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XUKL1 UKM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XUKL2 UKM IB VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}

* PMOS BIAS
XPB1 PBIAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}    ; diode, four units
XPB2 PBIAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPB3 PBIAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPB4 PBIAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPT1 NTAIL PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}    ; 73 nA into the tail diode
XPT2 NTAIL PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPT3 NTAIL PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPT4 NTAIL PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPF1 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}    ; six units, two more than US to return the 36 nA that XND puts into MIRROR
XPF2 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPF3 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPF4 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPF5 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPF6 GATE_P PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPN1 BIAS_N PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}    ; 36 nA through the NMOS diode stack
XPN2 BIAS_N PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}
XPD1 NCAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}    ; 36 nA through XND
XPD2 NCAS PBIAS VDD VDD sg13_lv_pmos w={wpb} l={lpb} as={wpb*0.34u} ad={wpb*0.34u} ps={2*(wpb+0.34u)} pd={2*(wpb+0.34u)}

* TAIL
XTD NTAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}    ; diode at 73 nA, the tail units run at 94 nA from their larger drain voltage
XT1 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT2 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT3 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT4 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT5 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT6 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT7 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT8 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT9 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT10 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT11 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT12 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT13 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT14 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT15 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT16 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT17 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT18 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT19 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT20 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT21 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT22 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT23 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT24 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT25 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT26 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT27 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT28 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT29 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT30 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT31 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT32 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT33 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT34 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT35 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT36 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT37 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT38 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}
XT39 TAIL NTAIL VSS VSS sg13_lv_nmos w={wtail} l={ltail} as={wtail*0.34u} ad={wtail*0.34u} ps={2*(wtail+0.34u)} pd={2*(wtail+0.34u)}

* INPUT PAIR
* Each unit is self-cascoded: both halves share the gate, so the pair's output resistance rises
* about ten times without a cascode bias and with 0.2 V of drain headroom.
XIPB1 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}    ; twenty units a side, 2.3 uA
XIPB2 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB3 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB4 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB5 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB6 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB7 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB8 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB9 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB10 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB11 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB12 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB13 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB14 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB15 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB16 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB17 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB18 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB19 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPB20 SP IN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XIPT1 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT2 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT3 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT4 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT5 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT6 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT7 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT8 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT9 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT10 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT11 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT12 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT13 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT14 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT15 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT16 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT17 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT18 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT19 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XIPT20 DP IN SP VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINB1 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB2 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB3 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB4 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB5 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB6 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB7 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB8 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB9 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB10 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB11 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB12 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB13 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB14 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB15 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB16 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB17 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB18 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB19 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINB20 SN INN TAIL VSS sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
XINT1 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT2 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT3 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT4 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT5 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT6 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT7 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT8 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT9 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT10 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT11 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT12 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT13 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT14 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT15 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT16 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT17 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT18 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT19 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}
XINT20 MIRROR INN SN VSS sg13_lv_nmos w={wptop} l={lptop} as={wptop*0.34u} ad={wptop*0.34u} ps={2*(wptop+0.34u)} pd={2*(wptop+0.34u)}

* CASCODES
* NCAS sits one diode drop above MIRROR, so DP follows the mirror side's drain. The PMOS cascode
* holds LO 0.17 V under SO, where the load stays out of triode. With LO in triode the mirror gain fell
* by 4 % and the tail's noise reached OUT.
XCP1 GATE_P NCAS DP VSS sg13_lv_nmos w={wnc} l={lnc} as={wnc*0.34u} ad={wnc*0.34u} ps={2*(wnc+0.34u)} pd={2*(wnc+0.34u)}    ; four units, gm ro of 23
XCP2 GATE_P NCAS DP VSS sg13_lv_nmos w={wnc} l={lnc} as={wnc*0.34u} ad={wnc*0.34u} ps={2*(wnc+0.34u)} pd={2*(wnc+0.34u)}
XCP3 GATE_P NCAS DP VSS sg13_lv_nmos w={wnc} l={lnc} as={wnc*0.34u} ad={wnc*0.34u} ps={2*(wnc+0.34u)} pd={2*(wnc+0.34u)}
XCP4 GATE_P NCAS DP VSS sg13_lv_nmos w={wnc} l={lnc} as={wnc*0.34u} ad={wnc*0.34u} ps={2*(wnc+0.34u)} pd={2*(wnc+0.34u)}
XND NCAS NCAS MIRROR VSS sg13_lv_nmos w={1u} l={2u} as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}    ; about the cascodes' current density
XKO1 GATE_P PCAS LO VDD sg13_lv_pmos w={wpc} l={lpc} as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)}    ; four units
XKO2 GATE_P PCAS LO VDD sg13_lv_pmos w={wpc} l={lpc} as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)}
XKO3 GATE_P PCAS LO VDD sg13_lv_pmos w={wpc} l={lpc} as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)}
XKO4 GATE_P PCAS LO VDD sg13_lv_pmos w={wpc} l={lpc} as={wpc*0.34u} ad={wpc*0.34u} ps={2*(wpc+0.34u)} pd={2*(wpc+0.34u)}
XKD1 KSTACK KSTACK VDD VDD sg13_lv_pmos w={1u} l={2u} as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}    ; two diodes, PCAS 0.71 V under VDD at tt
XKD2 PCAS PCAS KSTACK VDD sg13_lv_pmos w={1u} l={2u} as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}

* LOAD MIRROR
* The 88 kOhm source resistors take 0.16 V. They set the load's share of the white noise to
* 2 UT over that drop, and more drop leaves the pair in triode at slow.
XLD1 MIRROR MIRROR SD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}    ; four units a side
XLD2 MIRROR MIRROR SD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLD3 MIRROR MIRROR SD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLD4 MIRROR MIRROR SD VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLO1 LO MIRROR SO VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLO2 LO MIRROR SO VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLO3 LO MIRROR SO VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XLO4 LO MIRROR SO VDD sg13_lv_pmos w={wload} l={lload} as={wload*0.34u} ad={wload*0.34u} ps={2*(wload+0.34u)} pd={2*(wload+0.34u)}
XRD1 VDD RD1 VSS rppd w=0.5u l=84u    ; two segments, 88 kOhm typical
XRD2 RD1 SD VSS rppd w=0.5u l=84u
XRO1 VDD RO1 VSS rppd w=0.5u l=84u
XRO2 RO1 SO VSS rppd w=0.5u l=84u

* CLASS-AB CONTROL
* Two diodes in each stack against the floating device and the output device make a translinear
* loop that sets the output's quiescent current.
XDP1 STACK_P STACK_P VDD VDD sg13_lv_pmos w={wstack} l={lstack} as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}    ; L of 4 um moves GATE_P down to 0.78 V, inside the cascodes' window
XDP2 BIAS_P BIAS_P STACK_P VDD sg13_lv_pmos w={wstack} l={lstack} as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}
XDN1 STACK_N STACK_N VSS VSS sg13_lv_nmos w={wstack} l={lstack} as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}
XDN2 BIAS_N BIAS_N STACK_N VSS sg13_lv_nmos w={wstack} l={lstack} as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}
XFP GATE_N BIAS_P GATE_P VDD sg13_lv_pmos w={wfl} l={lfl} as={wfl*0.34u} ad={wfl*0.34u} ps={2*(wfl+0.34u)} pd={2*(wfl+0.34u)}
XFN GATE_P BIAS_N GATE_N VSS sg13_lv_nmos w={wfl} l={lfl} as={wfl*0.34u} ad={wfl*0.34u} ps={2*(wfl+0.34u)} pd={2*(wfl+0.34u)}

* OUTPUT
XOP1 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}    ; eight units, 1.84 uA quiescent at tt with the 0.2 uA of Rref
XOP2 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP3 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP4 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP5 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP6 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP7 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XOP8 OUT GATE_P VDD VDD sg13_lv_pmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON1 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}    ; eight units, 1.63 uA quiescent at tt
XON2 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON3 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON4 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON5 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON6 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON7 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
XON8 OUT GATE_N VSS VSS sg13_lv_nmos w={wout} l={lout} as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}

* COMPENSATION
* GATE_P carries the dominant pole. The capacitor goes to VDD, because a Miller capacitor to OUT
* would put a right-half-plane zero at gm of the output stage over Cc, near the crossing.
* XCC is sized with the sixteen gain stages as the load. Above their own crossing their FB nodes
* are no longer held, so the load rises from 5.8 kOhm to 10.6 kOhm near 1 MHz and then lags by up
* to 20 deg, just where the loop crosses.
* XRZ puts a zero just under the crossing, where it returns the phase of the mirror, the
* self-cascode nodes and the load.
* XCG carries GATE_P's swing onto GATE_N past the floating pair, whose pole near 4 MHz otherwise
* delays the NMOS half of the output by about 10 deg at the crossing.
XCC CZ VDD cap_cmim w=45u l=45u    ; 3.0 pF, crossing 1.3 MHz at tt, 2.7 pF left 53 deg at fast
XRZ GATE_P CZ VSS rppd w=0.5u l=105u    ; 53 kOhm, zero at 1.0 MHz
XCG GATE_P GATE_N cap_cmim w=14u l=14u    ; 0.29 pF, a larger one loses margin at fast

.ends vcm_amplifier
