gm/ID sweep of $device at $corner, L $length_um um, VDS $vds_v V
.lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $section
.temp $temperature
.options sparse reltol=1e-5 abstol=1e-15 vntol=1e-8

* BIAS
VD drain_supply 0 $vds
VG gate 0 dc 0 ac 1
VB bulk 0 0
Vsense drain_supply drain 0
Hsense sense 0 Vsense 1

* DEVICE
XM1 drain gate 0 bulk $device w=${width_um}u l=${length_um}u as=${junction_area}p ad=${junction_area}p ps=${junction_perimeter}u pd=${junction_perimeter}u

.control
save v(drain) i(vsense) @n.xm1.n${device}[gm] @n.xm1.n${device}[gds] @n.xm1.n${device}[sfl]

* DRAIN STEPS FOR GDS
dc VG $vgs_start $vgs_stop $vgs_step
alter vd dc = $vds_low
dc VG $vgs_start $vgs_stop $vgs_step
alter vd dc = $vds_high
dc VG $vgs_start $vgs_stop $vgs_step
write ${tag}_dc.raw dc1.all dc2.all dc3.all
destroy all
delete all
alter vd dc = $vds

* NOISE AT EVERY GATE VOLTAGE
set appendwrite
$noise_steps
.endc
.end
