goanna-bridge input-referred noise bench
.include cells/goanna_bridge.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SOURCE AND LOAD
VSIG sig vcms dc 0 ac 1
RSIG sig in 10k
CLOAD out 0 1p

XDUT vdd 0 ibias vcm in out goanna_bridge

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5
.control
op
* A vector that fails to evaluate leaves balanced at 0, so the run stops rather than going on unchecked.
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(vcm) - v(xdut.vr))
let balanced = (loop_error_mv <= 1) & (vref_mv >= 10) & (vref_mv <= 100)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref"
  quit 1
end

* The trailing 1 keeps every device's integrated share in the noise2 plot.
noise v(out) vsig dec 20 100 5k 1
setplot noise2
let in_uvrms = 1e6*inoise_total
let out_uvrms = 1e6*onoise_total
echo "in_uvrms = $&in_uvrms"
echo "out_uvrms = $&out_uvrms"
print all > noise_shares.txt
.endc
.end
