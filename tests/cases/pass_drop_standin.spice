* ----------------------------------------------------------------------------
* pass_drop_standin.spice    pass device as a set resistance
* ----------------------------------------------------------------------------
.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS
RPASS VRECT VDD {rpass}
RGATE GATE  VSS 1meg
RCMP  CMP   VSS 1meg
RRDY  BGOKH VSS 1meg
.ends tf_ldo_pass
