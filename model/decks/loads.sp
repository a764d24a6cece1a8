model bench: capacitance on X, and the buffer and gain stage from X to OUT with their noise
.include header.spice
.include cells.spice
.include params.spice

* SUPPLIES AND BIAS
VDD vdd 0 {supply}
VCMS vcms 0 {supply/2}
RCM vcms vcm 1k
IB vdd ibias 200n

* SOURCE AND LOAD
RSIG vcms in 10k
CLOAD out 0 1p

* BLOCKS WITH X DRIVEN, THE PAIR HELD OFF AND THE LOOP OPENED
* The pair's gate sits on VCM, so X carries the capacitor and its loads but no resistor. The
* capacitor's current returns through RSIG, which gives C_hp from the voltage at IN. VCTL is held
* at its operating level, so the power-on only has the buffer and the gain stage to settle.
XCORE vdd 0 ibias vcm in x vd vr vctl grep gpair ibo ibb ibg hp_core
VCTL vctl 0 {vctl_op}
VIBO ibo vdd 0
XBUF vdd 0 x xb xb ibb buffer
XGAIN vdd 0 xb fb fb out vcm ibg gain_stage
VGP gpair vcm 0
VX x vcm dc 0 ac 1

* WIRE LOADS OF GOANNA_BRIDGE
CW_X x 0 5f
CW_VD vd 0 2f
CW_VR vr 0 2f
CW_VCTL vctl 0 2f
CW_XB xb 0 5f
CW_FB fb 0 3f
CW_OUT out 0 5f
CW_IBO ibo 0 2f
CW_IBB ibb 0 2f
CW_IBG ibg 0 2f

.option keepopinfo
.control
optran 0 0 0 10u 2m 0
ac dec 20 10 100k
write chain.raw v(x) v(vcm) v(in) v(out) i(vx)
set analysis_plot = $curplot
setplot previous
let out_offset_mv = 1000*(v(out) - v(vcm))
if abs(out_offset_mv) > 50
  echo "operating point is off: OUT is $&out_offset_mv mV from VCM"
  quit 1
end
write loads_op.raw i(vx) v(out) v(vcm)
setplot $analysis_plot

if with_noise > 0.5
  noise v(out) vx dec 10 50 10k 1
  setplot previous
  write chain_noise.raw all
end
.endc
.end
