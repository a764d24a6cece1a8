.include hp_bias.spice
.include hp_channel.spice

.subckt hp_core VDD VSS IBIAS VCM IN X VD VR VCTL GREP GPAIR IB_OTA IB_BUF IB_GAIN
XBIAS VDD VSS IBIAS VCM VD VR VCTL GREP IB_OTA hp_bias
XCH VDD VSS IBIAS VCM VCTL IN X GPAIR IB_BUF IB_GAIN hp_channel
.ends hp_core
