* ----------------------------------------------------------------------------
* field_ramp_standin_dead.spice    ramp stand-in whose rail never comes up
* ----------------------------------------------------------------------------
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
RRAIL VDD VSS 1k
VPAD  VBYP VSS 1.0
VVBR  VBR VSS 1.0
RATB  ATB VSS 1meg
.ends tagfront
