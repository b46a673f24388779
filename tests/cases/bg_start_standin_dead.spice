* ----------------------------------------------------------------------------
* bg_start_standin_dead.spice    reference and flag that never rise
* ----------------------------------------------------------------------------
.subckt tf_bandgap VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF VSS
RREF  VREF  VSS 1meg
RPT   VPTAT VSS 1meg
RBEA  IBEA  VSS 1meg
RBPR  IBPOR VSS 1meg
RBRB  IBRB  VSS 1meg
RBBF  IBBUF VSS 1meg
.ends tf_bandgap

.subckt tf_por VRECT VDD VREF IBPOR RSTN RDYH BGOKH VSS
ROK   BGOKH VSS 1meg
RRST  RSTN  VSS 1meg
RRDY  RDYH  VSS 1meg
.ends tf_por
