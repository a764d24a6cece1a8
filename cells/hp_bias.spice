.subckt hp_bias VDD VSS IBIAS VCM VD VR VCTL GREP IB_OTA

* SIZES
.param wmir=0.5u lmir=10u      ; mirror unit, 18 nA, W/L 1/20 lifts the diode to 0.15 V at ff 50 C
.param wcas=1u lcas=1u         ; cascode half, S 20 times the mirror half, copy error flat within 0.3 % over corners
.param wres=1u lres=10u        ; resistor and replica segment, two per unit, 0.41 nA per unit at |VGS| 0.26 V tt, 0.33 V slow
.param wfol=1u lfol=10u        ; follower segment, three in series, VGS equals the replica's |VGS| at 16 nA tt
.param wsnk=0.3u lsnk=10u      ; sink segment, four in series, W/L 1/133 lifts VCTL to 0.2 V at fast
.param wref=0.5u lref=63u      ; Rref segment, five in series, 161 kOhm and x = 1.29 at tt, f_low 81 Hz

* IB DIODE, ELEVEN SELF-CASCODED UNITS IN PARALLEL
XMIT1 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; eleven self-cascoded units, 1/1 over 0.5/10
XMIT2 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT3 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT4 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT5 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT6 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT7 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT8 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT9 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT10 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIT11 IBIAS IBIAS AI VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMIB1 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB2 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB3 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB4 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB5 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB6 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB7 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB8 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB9 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB10 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMIB11 AI IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}

* REFERENCE, 1:1 COPY OF IB INTO RREF
XMVT1 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; same composite as the diode, VR at 0.57 V
XMVT2 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT3 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT4 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT5 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT6 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT7 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT8 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT9 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT10 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVT11 VR IBIAS AV VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMVB1 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB2 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB3 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB4 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB5 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB6 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB7 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB8 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB9 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB10 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMVB11 AV IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}

XRF1 VCM RF1 VSS rppd w={wref} l={lref}    ; rppd, 0.5 um wide for area
XRF2 RF1 RF2 VSS rppd w={wref} l={lref}
XRF3 RF2 RF3 VSS rppd w={wref} l={lref}
XRF4 RF3 RF4 VSS rppd w={wref} l={lref}
XRF5 RF4 VR VSS rppd w={wref} l={lref}

* REPLICA SINK, ELEVEN UNITS IN SERIES FOR IB/121
XMKT1 VD IBIAS K1 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; eleven composites in series, Ib/121 into the replica
XMKB1 K1 IBIAS K2 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT2 K2 IBIAS K3 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB2 K3 IBIAS K4 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT3 K4 IBIAS K5 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB3 K5 IBIAS K6 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT4 K6 IBIAS K7 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB4 K7 IBIAS K8 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT5 K8 IBIAS K9 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB5 K9 IBIAS K10 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT6 K10 IBIAS K11 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB6 K11 IBIAS K12 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT7 K12 IBIAS K13 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB7 K13 IBIAS K14 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT8 K14 IBIAS K15 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB8 K15 IBIAS K16 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT9 K16 IBIAS K17 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB9 K17 IBIAS K18 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT10 K18 IBIAS K19 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB10 K19 IBIAS K20 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMKT11 K20 IBIAS K21 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMKB11 K21 IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}

* REPLICA, FOUR UNITS IN PARALLEL
XMP1A VD GREP P1A VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}    ; four units in parallel, S = 4
XMP1B P1A GREP VCM VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP2A VD GREP P2A VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP2B P2A GREP VCM VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP3A VD GREP P3A VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP3B P3A GREP VCM VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP4A VD GREP P4A VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMP4B P4A GREP VCM VCM sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}

* REPLICA FOLLOWER AND ITS SINK
XMFR1 VDD VCM FR1 VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}    ; gate on VCM, matched to the pair follower
XMFR2 FR1 VCM FR2 VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}
XMFR3 FR2 VCM GREP VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}
XMSR1 GREP VCTL SR1 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}    ; W/L 1/133 puts VCTL at 0.2 to 0.42 V over the corners
XMSR2 SR1 VCTL SR2 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}
XMSR3 SR2 VCTL SR3 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}
XMSR4 SR3 VCTL VSS VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}

* LOOP AMPLIFIER BIAS
XMOT1 IB_OTA IBIAS AO1 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; two units in series, 9.7 nA for the loop amplifier
XMOB1 AO1 IBIAS AO2 VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMOT2 AO2 IBIAS AO3 VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMOB2 AO3 IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
.ends hp_bias
