model bench: whole circuit response
.include header.spice
.include cells.spice
.include params.spice
.include top.spice

* SUPPLIES AND BIAS
VDD vdd 0 {supply}
VCMS vcms 0 {supply/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SOURCE AND LOAD
VSIG sig vcms dc 0 ac 1
RSIG sig in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option keepopinfo
.control
save out vcm xdut.x xdut.vd xdut.vr vdd xdut.vctl
optran 0 0 0 10u 20m 0
ac dec 100 1 100k
write response.raw v(out)
set analysis_plot = $curplot
setplot previous
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(vcm) - v(xdut.vr))
let x_offset_mv = 1000*(v(xdut.x) - v(vcm))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
.endc
.end
