goanna-bridge noise density bench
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

.option method=gear reltol=1e-4 itl1=1000 pivrel=1e-5 keepopinfo
.control
* OPERATING POINT
* Every operating point is a 20 ms power-on from zero, because stepping fails on some draws and corners and
* leaves a state from which ngspice's own fallback fails too. Each analysis solves its point again, so each is
* checked on the point that it used. 3 mV is eight sigma of loop_ota's offset, and a vector that fails to
* evaluate leaves balanced at 0.
optran 0 0 0 10u 20m 0

* The trailing 1 keeps every device's integrated share in the integrated plot.
noise v(out) vsig lin 491 100 5k 1
set analysis_plot = $curplot
setplot previous
set spectrum_plot = $curplot
setplot previous
set op_plot = $curplot
let balanced = 0
let loop_error_mv = 1000*abs(v(xdut.vd) - v(xdut.vr))
let vref_mv = 1000*(v(vcm) - v(xdut.vr))
let x_offset_mv = 1000*(v(xdut.x) - v(vcm))
let balanced = (loop_error_mv <= 3) & (vref_mv >= 10) & (vref_mv <= 100) & (abs(x_offset_mv) <= 20) & (v(xdut.vctl) >= 0.1) & (v(xdut.vctl) <= v(vdd) - 0.1)
if balanced < 0.5
  echo "operating point is off: the replica loop is $&loop_error_mv mV from balance, $&vref_mv mV across Rref, X $&x_offset_mv mV from VCM"
  quit 1
end
setplot $analysis_plot
let out_uvrms = 1e6*onoise_total
echo "out_uvrms = $&out_uvrms"
print all > noise_shares.txt

* INPUT-REFERRED NOISE, 100 HZ TO 5 KHZ
* ngspice's own total refers each step to the input with the gain at the step's upper end and reads about 1 %
* low where the gain still rises, so the band is integrated here from the input-referred density, by the
* trapezoid on the 10 Hz grid, which reads high for a falling density.
setplot previous
let density = inoise_spectrum*inoise_spectrum
let last = length(density) - 1
let band = (mean(density)*length(density) - (density[0] + density[last])/2)*(frequency[1] - frequency[0])
let in_uvrms = 1e6*sqrt(band)
echo "in_uvrms = $&in_uvrms"

* DENSITY OF EVERY DEVICE
* The spectrum plot holds each device's output density, which benches/datasheet.py refers to the input.
setplot $spectrum_plot
set filetype = ascii
write noise_spectrum.raw
.endc
.end
