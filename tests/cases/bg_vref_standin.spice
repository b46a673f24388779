* ----------------------------------------------------------------------------
* bg_vref_standin.spice    reference with a set error
* ----------------------------------------------------------------------------
.subckt tf_bandgap VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF VSS
BREF  VREF  VSS v = '{level}*min(max((time - 10u)/1u, 0), 1)'
RPT   VPTAT VSS 1meg
RBEA  VRECT IBEA 1meg
RBPR  VRECT IBPOR 1meg
RBRB  VRECT IBRB 1meg
RBBF  VRECT IBBUF 1meg
.ends tf_bandgap
