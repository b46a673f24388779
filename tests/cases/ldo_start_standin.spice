* ----------------------------------------------------------------------------
* ldo_start_standin.spice    rail settling with a set time constant
* ----------------------------------------------------------------------------
* The rail rises from the 5 us edge towards final with 1 us, and reaches the
* 24 mV band of 1.2 V after ln(1.2 / 0.024) = 3.912 us when final is 1.2 V.
.param final=1.2

.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
RCMP  CMP  VSS 1meg
RGATE GATE VSS 1meg
RBIAS IBEA VSS 1meg
.ends tf_ldo_ea

.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS
BRAIL VDD VSS v = 'time > 5u ? final * (1 - exp(-(time - 5u) / 1u)) : 0'
.ends tf_ldo_pass

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CSTORE VRECT VSS 800p
CRAIL  VDD   VSS 100p
.ends tf_storage
