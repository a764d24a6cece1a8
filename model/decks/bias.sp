model bench: bias loop operating point and the core's noise current into X
.include header.spice
.include cells.spice
.include params.spice

* SUPPLIES AND BIAS
VDD vdd 0 {supply}
VCMS vcms 0 {supply/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* BIAS LOOP WITH X HELD ON VCM
XCORE vdd 0 ibias vcm vcm x vd vr vctl grep gpair ibo vdd vdd hp_core
XLOOP vdd 0 vr vd vctl ibo loop_ota
VX x vcm dc 0 ac 1
HX xcurrent 0 VX 1

.control
optran 0 0 0 10u 20m 0
op
let loop_error_mv = 1000*abs(v(vd) - v(vr))
let vref_mv = 1000*(v(vcm) - v(vr))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (v(vctl) >= 0.1) & (v(vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref"
  quit 1
end
write bias.raw v(vcm) v(vr) v(vd) v(vctl) v(grep) v(gpair)
write bias_nodes.raw all

* HX turns the current through VX into volts, so the output noise is the core's and the loop's
* noise current into a held X, in A per root hertz.
if with_noise > 0.5
  noise v(xcurrent) vx dec 10 50 10k 1
  setplot previous
  write core_noise.raw all
end
.endc
.end
