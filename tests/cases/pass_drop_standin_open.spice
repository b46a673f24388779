* ----------------------------------------------------------------------------
* pass_drop_standin_open.spice    pass device that never conducts
* ----------------------------------------------------------------------------
.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS
RPASS VRECT VDD 1g
ROUT  VDD   VSS 1k
RGATE GATE  VSS 1meg
.ends tf_ldo_pass
