.subckt hp_channel VDD VSS IBIAS VCM VCTL IN X GPAIR IB_BUF IB_GAIN

* SIZES
.param wmir=0.5u lmir=10u      ; mirror unit, 18 nA, W/L 1/20 lifts the diode to 0.15 V at ff 50 C
.param wcas=1u lcas=1u         ; cascode half, S 20 times the mirror half, copy error flat within 0.3 % over corners
.param wres=1u lres=10u        ; resistor and replica segment, two per unit, 0.41 nA per unit at |VGS| 0.26 V tt, 0.33 V slow
.param wfol=1u lfol=10u        ; follower segment, three in series, VGS equals the replica's |VGS| at 16 nA tt
.param wsnk=0.3u lsnk=10u      ; sink segment, four in series, W/L 1/133 lifts VCTL to 0.2 V at fast

* BALANCED PAIR, SHARED WELL ON M
XMAA X GPAIR PAA M sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}    ; one unit X to M, one unit M to VCM, well on M
XMAB PAA GPAIR M M sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMBA M GPAIR PBA M sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}
XMBB PBA GPAIR VCM M sg13_lv_pmos w={wres} l={lres} as={wres*0.34u} ad={wres*0.34u} ps={2*(wres+0.34u)} pd={2*(wres+0.34u)}

* PAIR FOLLOWER AND ITS SINK
XMFP1 VDD M FP1 VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}    ; gate on M, so the pair's gate-to-well voltage holds
XMFP2 FP1 M FP2 VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}
XMFP3 FP2 M GPAIR VSS sg13_lv_nmos w={wfol} l={lfol} as={wfol*0.34u} ad={wfol*0.34u} ps={2*(wfol+0.34u)} pd={2*(wfol+0.34u)}
XMSP1 GPAIR VCTF SP1 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}
XMSP2 SP1 VCTF SP2 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}
XMSP3 SP2 VCTF SP3 VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}
XMSP4 SP3 VCTF VSS VSS sg13_lv_nmos w={wsnk} l={lsnk} as={wsnk*0.34u} ad={wsnk*0.34u} ps={2*(wsnk+0.34u)} pd={2*(wsnk+0.34u)}

* SINK LOW-PASS
XRC VCTL VCTF VSS rhigh w=0.5u l=100u    ; 0.3 MOhm rhigh with 0.6 pF, 0.2 us, settles well inside 5 ms
XCC VCTF VSS cap_cmim w=20u l=20u

* BIAS COPIES FOR THE BUFFER AND GAIN STAGE
XMBT1 IB_BUF IBIAS AB VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; five units, 100 nA for the buffer
XMBT2 IB_BUF IBIAS AB VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMBT3 IB_BUF IBIAS AB VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMBT4 IB_BUF IBIAS AB VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMBT5 IB_BUF IBIAS AB VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMBB1 AB IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMBB2 AB IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMBB3 AB IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMBB4 AB IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMBB5 AB IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMGT1 IB_GAIN IBIAS AG VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}    ; five units, 100 nA for the gain stage
XMGT2 IB_GAIN IBIAS AG VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMGT3 IB_GAIN IBIAS AG VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMGT4 IB_GAIN IBIAS AG VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMGT5 IB_GAIN IBIAS AG VSS sg13_lv_nmos w={wcas} l={lcas} as={wcas*0.34u} ad={wcas*0.34u} ps={2*(wcas+0.34u)} pd={2*(wcas+0.34u)}
XMGB1 AG IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMGB2 AG IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMGB3 AG IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMGB4 AG IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}
XMGB5 AG IBIAS VSS VSS sg13_lv_nmos w={wmir} l={lmir} as={wmir*0.34u} ad={wmir*0.34u} ps={2*(wmir+0.34u)} pd={2*(wmir+0.34u)}

* HIGH-PASS CAPACITOR, TOP PLATE ON X
XCH1 X IN cap_cmim w=57.7u l=57.7u    ; four 5 pF units, 20 pF in all
XCH2 X IN cap_cmim w=57.7u l=57.7u
XCH3 X IN cap_cmim w=57.7u l=57.7u
XCH4 X IN cap_cmim w=57.7u l=57.7u
.ends hp_channel
