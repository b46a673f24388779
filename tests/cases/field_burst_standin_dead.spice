* ----------------------------------------------------------------------------
* field_burst_standin_dead.spice    burst stand-in whose rail never comes up
* ----------------------------------------------------------------------------
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
RRAIL VDD VSS 1k
VVBR  VBR VSS 3.0
VPAD  VBYP VSS 2.5
VREF  VREF VSS 1.2
RBGOK BGOKH VSS 1meg
RATB  ATB VSS 1meg
XRB   VBR VBYP tf_rblock_probe
.ends tagfront

.subckt tf_rblock_probe VBR VBYP
RSW  VBR SWS 10k
XSW  VBYP 0 SWS VBR sg13_hv_pmos w=100u l=0.5u
RSWS VBR SWSS 10k
XSWS VBYP 0 SWSS VBR sg13_hv_pmos w=100u l=0.5u
.ends tf_rblock_probe
