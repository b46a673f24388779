* ----------------------------------------------------------------------------
* ldo_line_standin_open.spice    amplifier without its pass device
* ----------------------------------------------------------------------------
* tf_ldo_pass is missing, so the deck cannot build its circuit.
.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
RCMP  CMP  VSS 1meg
RGATE GATE VSS 1meg
.ends tf_ldo_ea

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CSTORE VRECT VSS 800p
CRAIL  VDD   VSS 100p
.ends tf_storage
