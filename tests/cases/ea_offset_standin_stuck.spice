* ----------------------------------------------------------------------------
* ea_offset_standin_stuck.spice    first stage with its output held at VRECT
* ----------------------------------------------------------------------------
.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
RGATE GATE  VRECT 1k
RFB   FB    VSS 1meg
RBIAS IBEA  VSS 1meg
RCMP  CMP   VSS 1meg
.ends tf_ldo_ea
