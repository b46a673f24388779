* ----------------------------------------------------------------------------
* bg_start_standin.spice    reference and flag with set timing
* ----------------------------------------------------------------------------
* At vdd = 2.0 V the supply passes 1.6 V at 0.8 us on the fast ramp and at
* 0.8 ms on the slow one. VREF rises a set time later, holds a set peak for
* 1 us and sits at 1.2 V after that. BGOKH goes to 2 V a set time later.
* The fast shape also plays in the first 40 us of the slow run, where VRECT
* is still below 0.1 V, and VREF and BGOKH fall back to zero after it.
* Both edges pass a 10 ns RC, so the solver never meets a step.
.subckt tf_bandgap VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF VSS
BREF  RAW   VSS v = '(time < 40u ? (time < 0.8u + fast_settle - 1u ? 0 : (time < 0.8u + fast_settle ? fast_peak : 1.2)) : (time < 0.8m + slow_settle - 1u ? 0 : (time < 0.8m + slow_settle ? slow_peak : 1.2)))'
RSM   RAW   VREF 1k
CSM   VREF  VSS 10p
RPT   VPTAT VSS 1meg
RBEA  IBEA  VSS 1meg
RBPR  IBPOR VSS 1meg
RBRB  IBRB  VSS 1meg
RBBF  IBBUF VSS 1meg
.ends tf_bandgap

.subckt tf_por VRECT VDD VREF IBPOR RSTN RDYH BGOKH VSS
BOK   RAW   VSS v = '(time < 40u ? (time < 0.8u + fast_settle + fast_flag ? 0 : 2) : (time < 0.8m + slow_settle + slow_flag ? 0 : 2))'
RSM   RAW   BGOKH 1k
CSM   BGOKH VSS 10p
RRST  RSTN  VSS 1meg
RRDY  RDYH  VSS 1meg
.ends tf_por
