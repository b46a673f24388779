* ----------------------------------------------------------------------------
* ea_offset_standin.spice    first stage with a set offset and a gain of 100
* ----------------------------------------------------------------------------
.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
BGATE GATE  VSS v = v(VRECT) - 0.8 + 100*(v(FB) - v(VREF) - {offset})
RBIAS IBEA  VSS 1meg
RCMP  CMP   VSS 1meg
.ends tf_ldo_ea
