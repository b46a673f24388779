* ----------------------------------------------------------------------------
* limiter_standin_dead.spice    limiter that never conducts
* ----------------------------------------------------------------------------
.subckt tf_limiter LA LB VBR VLIM MODH VSS
RLIM VBR VSS 1g
RTAP VLIM VSS 1meg
XSA  LA VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
XSB  LB VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends tf_limiter

.subckt tf_tank LA LB VSS
RANT LA LB 10k
RLA  LA VSS 10meg
RLB  LB VSS 10meg
.ends tf_tank

.subckt tf_rect LA LB VBR VSS
BVBR VBR VSS v = 2.0 + 0.05e6 * time
.ends tf_rect

.subckt tf_modulator LA LB MODH VSS
RMOD LA LB 1g
.ends tf_modulator

.subckt tf_rblock VBR VRECT MODH IBRB VSS
RSW  VBR VRECT 1
RIB  IBRB VSS 1meg
.ends tf_rblock

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CST  VRECT VSS 1p
RDD  VDD VSS 1meg
.ends tf_storage
