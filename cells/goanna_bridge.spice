.subckt goanna_bridge VDD VSS IBIAS VCM IN OUT
XCORE VDD VSS IBIAS VCM IN X VD VR VCTL GREP GPAIR IBO IBB IBG hp_core
XLOOP VDD VSS VR VD VCTL IBO loop_ota
XBUF VDD VSS X XB XB IBB buffer
XGAIN VDD VSS XB FB FB OUT VCM IBG gain_stage

* WIRE LOADS BETWEEN BLOCKS
CW_X X VSS 5f
CW_VD VD VSS 2f
CW_VR VR VSS 2f
CW_VCTL VCTL VSS 2f
CW_XB XB VSS 5f
CW_FB FB VSS 3f
CW_OUT OUT VSS 5f
CW_IBO IBO VSS 2f
CW_IBB IBB VSS 2f
CW_IBG IBG VSS 2f
.ends goanna_bridge
