model bench: mirror, replica, pair, followers and loop amplifier with the loop opened
.include header.spice
.include cells.spice
.include params.spice
.include nodeset.spice

* SUPPLIES
VDD vdd 0 {supply}
VCM vcm 0 {vcm_op}
VCTL vctl 0 {vctl_op}

* MIRROR COPIES
* Both gates on VCM hold the replica and the pair off, so VVD carries the sink alone, and VR on VCM
* leaves Rref without current, so VVR carries the copy of Ib.
IBS vdd ibs 200n
XSINK vdd 0 ibs vcm vcm vcm vds vrs vctl vcm vcm ibos vdd vdd hp_core
VVD vds 0 {vd_op}
VVR vrs vcm 0

* REPLICA AND PAIR UNITS
* Both gates on the replica's operating level, VD and X swept one step either side of VCM.
IBU vdd ibu 200n
XUNIT vdd 0 ibu vcm vcm xu vdu1 vru vctl gate gate ibou vdd vdd hp_core
VGATE gate 0 {grep_op}
VDU vdu vcm 0
VAU vdu vdu1 0
VXU xu vcm 0
VIBOU ibou vdd 0

* FOLLOWERS WITH THEIR GATES FREE
IBF vdd ibf 200n
XFOL vdd 0 ibf vcm vcm xf vdf vrf vctl grepf gpairf ibof vdd vdd hp_core
VIBOF ibof vdd 0

* LOOP AMPLIFIER HELD AT ITS OUTPUT LEVEL
* The controlled source closes the loop at unity gain around VCTL's operating level, so the
* inverting input settles one input offset away from VR.
VREF vrl 0 {vr_op}
VOUTREF outref 0 {vctl_op}
EFB inn vrl out outref 1
XLOOP vdd 0 vrl inn out ibos loop_ota

* NOMINAL ONLY
* The replica slope, the followers' gains and the mirror's gm/ID need no mismatch draw. They come last,
* so that the draws of every instance above are the same with or without them.
.if (nominal == 1)

* REPLICA SLOPE, GATE 1 MV HIGHER
IBG vdd slope_ib 200n
XSLOPE vdd 0 slope_ib vcm vcm slope_x slope_vd slope_vr vctl slope_gate slope_gate slope_ibo vdd vdd hp_core
VGATEUP slope_gate 0 {grep_op + 1m}
VAS vdu slope_vd 0
VIBOG slope_ibo vdd 0

* FOLLOWERS WITH VCM 1 MV HIGHER FOR THEIR TRACKING GAIN
* The same copy takes Ib 1 % higher for the mirror's gm/ID, which the followers do not see.
IBT vdd step_ib 202n
VCMT step_vcm 0 {vcm_op + 1m}
XSTEP vdd 0 step_ib step_vcm step_vcm step_x step_vd step_vr vctl step_grep step_gpair step_ibo vdd vdd hp_core
VIBOT step_ibo vdd 0

* SINKS WITH VCTL 1 MV HIGHER, FOR THE SINK'S GM/ID OVER THE FOLLOWER'S
VCTLUP sinkstep_vctl 0 {vctl_op + 1m}
IBK vdd sinkstep_ib 200n
XSINKSTEP vdd 0 sinkstep_ib vcm vcm sinkstep_x sinkstep_vd sinkstep_vr sinkstep_vctl sinkstep_grep sinkstep_gpair sinkstep_ibo vdd vdd hp_core
VIBOK sinkstep_ibo vdd 0
.endif

.control
let low = -step
let span = 2*step
dc vdu $&low $&step $&span vxu $&low $&step $&span
write blocks.raw all
.endc
.end
