* ----------------------------------------------------------------------------
* field_ramp_standin.spice    known-answer stand-in for the ramp deck
* ----------------------------------------------------------------------------
* A 10 kohm antenna load and a rail at 1.2 V that falls by 0.1 V/us from
* 40 us, so that it leaves its 2 % band at 40.24 us.
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
BRAIL VDD VSS v = 1.2 - (time > 40u ? 0.1 * (time - 40u) / 1u : 0)
VPAD  VBYP VSS 1.8
VVBR  VBR VSS 2.5
RATB  ATB VSS 1meg
.ends tagfront
