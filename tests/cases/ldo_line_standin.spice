* ----------------------------------------------------------------------------
* ldo_line_standin.spice    rail with set errors in each window
* ----------------------------------------------------------------------------
* The rail leaves 1.2 V by burst1 at 20 us, tail1 at 40 us, burst2 at 60 us
* and tail2 at 80 us, each for 1 us.
.param burst1=10m tail1=-15m burst2=25m tail2=-30m

.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
RCMP  CMP  VSS 1meg
RGATE GATE VSS 1meg
RBIAS IBEA VSS 1meg
.ends tf_ldo_ea

.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS
BRAIL VDD VSS v = '1.2 + (time > 20u && time < 21u ? burst1 : 0) + (time > 40u && time < 41u ? tail1 : 0) + (time > 60u && time < 61u ? burst2 : 0) + (time > 80u && time < 81u ? tail2 : 0)'
RREADY BGOKH VSS 1meg
.ends tf_ldo_pass

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CSTORE VRECT VSS 800p
CRAIL  VDD   VSS 100p
.ends tf_storage
