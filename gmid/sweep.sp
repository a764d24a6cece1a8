gm/ID sweep of $device at $corner, L $length_um um, VDS $vds_v V
.lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $section
.temp $temperature
* Tight tolerances keep the 5 mV differences of ln ID clean.
.options reltol=1e-5

* BIAS
VD drain_supply 0 $vds
VG gate 0 0
VB bulk 0 0
Vsense drain_supply drain 0

* DEVICE
XM1 drain gate 0 bulk $device w=${width_um}u l=${length_um}u as=${junction_area}p ad=${junction_area}p ps=${junction_perimeter}u pd=${junction_perimeter}u

.control
save v(drain) i(vsense) @n.xm1.n${device}[gm] @n.xm1.n${device}[sfl] @n.xm1.n${device}[sid]

* DRAIN STEPS FOR GDS
dc VG $vgs_start $vgs_stop $vgs_step
alter vd dc = $vds_low
dc VG $vgs_start $vgs_stop $vgs_step
alter vd dc = $vds_high
dc VG $vgs_start $vgs_stop $vgs_step
write ${tag}_dc.raw dc1.all dc2.all dc3.all
.endc
.end
