* written by cells/array16.py
.subckt goanna_array16 VDD VSS IBIAS VCM IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
* SHARED BIAS LOOP AND VCM DRIVER
XBIAS VDD VSS IBIAS VCMB VD VR VCTL GREP IBO hp_bias
XLOOP VDD VSS VR VD VCTL IBO loop_ota
XVCM VDD VSS VCM VCMB IBIAS vcm_driver
CW_VCTL VCTL VSS 200f
CW_VCMB VCMB VSS 250f
CW_IBIAS IBIAS VSS 200f
CW_VD VD VSS 2f
CW_VR VR VSS 2f
CW_IBO IBO VSS 2f

* CHANNELS
XCH0 VDD VSS IBIAS VCMB VCTL IN0 X0 GPAIR0 IBB0 IBG0 hp_channel
XBUF0 VDD VSS X0 XB0 XB0 IBB0 buffer
XGAIN0 VDD VSS XB0 FB0 FB0 OUT0 VCMB IBG0 gain_stage
CW_X0 X0 VSS 5f
CW_XB0 XB0 VSS 5f
CW_FB0 FB0 VSS 3f
CW_OUT0 OUT0 VSS 5f
CW_IBB0 IBB0 VSS 2f
CW_IBG0 IBG0 VSS 2f

XCH1 VDD VSS IBIAS VCMB VCTL IN1 X1 GPAIR1 IBB1 IBG1 hp_channel
XBUF1 VDD VSS X1 XB1 XB1 IBB1 buffer
XGAIN1 VDD VSS XB1 FB1 FB1 OUT1 VCMB IBG1 gain_stage
CW_X1 X1 VSS 5f
CW_XB1 XB1 VSS 5f
CW_FB1 FB1 VSS 3f
CW_OUT1 OUT1 VSS 5f
CW_IBB1 IBB1 VSS 2f
CW_IBG1 IBG1 VSS 2f

XCH2 VDD VSS IBIAS VCMB VCTL IN2 X2 GPAIR2 IBB2 IBG2 hp_channel
XBUF2 VDD VSS X2 XB2 XB2 IBB2 buffer
XGAIN2 VDD VSS XB2 FB2 FB2 OUT2 VCMB IBG2 gain_stage
CW_X2 X2 VSS 5f
CW_XB2 XB2 VSS 5f
CW_FB2 FB2 VSS 3f
CW_OUT2 OUT2 VSS 5f
CW_IBB2 IBB2 VSS 2f
CW_IBG2 IBG2 VSS 2f

XCH3 VDD VSS IBIAS VCMB VCTL IN3 X3 GPAIR3 IBB3 IBG3 hp_channel
XBUF3 VDD VSS X3 XB3 XB3 IBB3 buffer
XGAIN3 VDD VSS XB3 FB3 FB3 OUT3 VCMB IBG3 gain_stage
CW_X3 X3 VSS 5f
CW_XB3 XB3 VSS 5f
CW_FB3 FB3 VSS 3f
CW_OUT3 OUT3 VSS 5f
CW_IBB3 IBB3 VSS 2f
CW_IBG3 IBG3 VSS 2f

XCH4 VDD VSS IBIAS VCMB VCTL IN4 X4 GPAIR4 IBB4 IBG4 hp_channel
XBUF4 VDD VSS X4 XB4 XB4 IBB4 buffer
XGAIN4 VDD VSS XB4 FB4 FB4 OUT4 VCMB IBG4 gain_stage
CW_X4 X4 VSS 5f
CW_XB4 XB4 VSS 5f
CW_FB4 FB4 VSS 3f
CW_OUT4 OUT4 VSS 5f
CW_IBB4 IBB4 VSS 2f
CW_IBG4 IBG4 VSS 2f

XCH5 VDD VSS IBIAS VCMB VCTL IN5 X5 GPAIR5 IBB5 IBG5 hp_channel
XBUF5 VDD VSS X5 XB5 XB5 IBB5 buffer
XGAIN5 VDD VSS XB5 FB5 FB5 OUT5 VCMB IBG5 gain_stage
CW_X5 X5 VSS 5f
CW_XB5 XB5 VSS 5f
CW_FB5 FB5 VSS 3f
CW_OUT5 OUT5 VSS 5f
CW_IBB5 IBB5 VSS 2f
CW_IBG5 IBG5 VSS 2f

XCH6 VDD VSS IBIAS VCMB VCTL IN6 X6 GPAIR6 IBB6 IBG6 hp_channel
XBUF6 VDD VSS X6 XB6 XB6 IBB6 buffer
XGAIN6 VDD VSS XB6 FB6 FB6 OUT6 VCMB IBG6 gain_stage
CW_X6 X6 VSS 5f
CW_XB6 XB6 VSS 5f
CW_FB6 FB6 VSS 3f
CW_OUT6 OUT6 VSS 5f
CW_IBB6 IBB6 VSS 2f
CW_IBG6 IBG6 VSS 2f

XCH7 VDD VSS IBIAS VCMB VCTL IN7 X7 GPAIR7 IBB7 IBG7 hp_channel
XBUF7 VDD VSS X7 XB7 XB7 IBB7 buffer
XGAIN7 VDD VSS XB7 FB7 FB7 OUT7 VCMB IBG7 gain_stage
CW_X7 X7 VSS 5f
CW_XB7 XB7 VSS 5f
CW_FB7 FB7 VSS 3f
CW_OUT7 OUT7 VSS 5f
CW_IBB7 IBB7 VSS 2f
CW_IBG7 IBG7 VSS 2f

XCH8 VDD VSS IBIAS VCMB VCTL IN8 X8 GPAIR8 IBB8 IBG8 hp_channel
XBUF8 VDD VSS X8 XB8 XB8 IBB8 buffer
XGAIN8 VDD VSS XB8 FB8 FB8 OUT8 VCMB IBG8 gain_stage
CW_X8 X8 VSS 5f
CW_XB8 XB8 VSS 5f
CW_FB8 FB8 VSS 3f
CW_OUT8 OUT8 VSS 5f
CW_IBB8 IBB8 VSS 2f
CW_IBG8 IBG8 VSS 2f

XCH9 VDD VSS IBIAS VCMB VCTL IN9 X9 GPAIR9 IBB9 IBG9 hp_channel
XBUF9 VDD VSS X9 XB9 XB9 IBB9 buffer
XGAIN9 VDD VSS XB9 FB9 FB9 OUT9 VCMB IBG9 gain_stage
CW_X9 X9 VSS 5f
CW_XB9 XB9 VSS 5f
CW_FB9 FB9 VSS 3f
CW_OUT9 OUT9 VSS 5f
CW_IBB9 IBB9 VSS 2f
CW_IBG9 IBG9 VSS 2f

XCH10 VDD VSS IBIAS VCMB VCTL IN10 X10 GPAIR10 IBB10 IBG10 hp_channel
XBUF10 VDD VSS X10 XB10 XB10 IBB10 buffer
XGAIN10 VDD VSS XB10 FB10 FB10 OUT10 VCMB IBG10 gain_stage
CW_X10 X10 VSS 5f
CW_XB10 XB10 VSS 5f
CW_FB10 FB10 VSS 3f
CW_OUT10 OUT10 VSS 5f
CW_IBB10 IBB10 VSS 2f
CW_IBG10 IBG10 VSS 2f

XCH11 VDD VSS IBIAS VCMB VCTL IN11 X11 GPAIR11 IBB11 IBG11 hp_channel
XBUF11 VDD VSS X11 XB11 XB11 IBB11 buffer
XGAIN11 VDD VSS XB11 FB11 FB11 OUT11 VCMB IBG11 gain_stage
CW_X11 X11 VSS 5f
CW_XB11 XB11 VSS 5f
CW_FB11 FB11 VSS 3f
CW_OUT11 OUT11 VSS 5f
CW_IBB11 IBB11 VSS 2f
CW_IBG11 IBG11 VSS 2f

XCH12 VDD VSS IBIAS VCMB VCTL IN12 X12 GPAIR12 IBB12 IBG12 hp_channel
XBUF12 VDD VSS X12 XB12 XB12 IBB12 buffer
XGAIN12 VDD VSS XB12 FB12 FB12 OUT12 VCMB IBG12 gain_stage
CW_X12 X12 VSS 5f
CW_XB12 XB12 VSS 5f
CW_FB12 FB12 VSS 3f
CW_OUT12 OUT12 VSS 5f
CW_IBB12 IBB12 VSS 2f
CW_IBG12 IBG12 VSS 2f

XCH13 VDD VSS IBIAS VCMB VCTL IN13 X13 GPAIR13 IBB13 IBG13 hp_channel
XBUF13 VDD VSS X13 XB13 XB13 IBB13 buffer
XGAIN13 VDD VSS XB13 FB13 FB13 OUT13 VCMB IBG13 gain_stage
CW_X13 X13 VSS 5f
CW_XB13 XB13 VSS 5f
CW_FB13 FB13 VSS 3f
CW_OUT13 OUT13 VSS 5f
CW_IBB13 IBB13 VSS 2f
CW_IBG13 IBG13 VSS 2f

XCH14 VDD VSS IBIAS VCMB VCTL IN14 X14 GPAIR14 IBB14 IBG14 hp_channel
XBUF14 VDD VSS X14 XB14 XB14 IBB14 buffer
XGAIN14 VDD VSS XB14 FB14 FB14 OUT14 VCMB IBG14 gain_stage
CW_X14 X14 VSS 5f
CW_XB14 XB14 VSS 5f
CW_FB14 FB14 VSS 3f
CW_OUT14 OUT14 VSS 5f
CW_IBB14 IBB14 VSS 2f
CW_IBG14 IBG14 VSS 2f

XCH15 VDD VSS IBIAS VCMB VCTL IN15 X15 GPAIR15 IBB15 IBG15 hp_channel
XBUF15 VDD VSS X15 XB15 XB15 IBB15 buffer
XGAIN15 VDD VSS XB15 FB15 FB15 OUT15 VCMB IBG15 gain_stage
CW_X15 X15 VSS 5f
CW_XB15 XB15 VSS 5f
CW_FB15 FB15 VSS 3f
CW_OUT15 OUT15 VSS 5f
CW_IBB15 IBB15 VSS 2f
CW_IBG15 IBG15 VSS 2f
.ends goanna_array16
