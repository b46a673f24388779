* ----------------------------------------------------------------------------
* ldo_loop_standin.spice    regulator with a known loop gain
* ----------------------------------------------------------------------------
* The loop gain is 100 with a pole at 10 kHz, times a series RLC low-pass
* that resonates at 20 MHz with a Q of standin_q. The rail is 1.2 V plus the
* amplifier output, which is zero at the operating point.
.param standin_q = 5

.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS
BGAIN N1   VSS v = 100 * (v(VREF) - v(FB))
RPOLE N1   N2  1k
CPOLE N2   VSS 15.9155n
BBUF  N3   VSS v = v(N2)
RRES  N3   N4  {sqrt(1u / 63.3257p) / standin_q}
LRES  N4   GATE 1u
CRES  GATE VSS 63.3257p
RIB   IBEA VSS 1meg
RCMP  CMP  VSS 1meg
.ends tf_ldo_ea

.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS
BPASS VDD VSS v = 1.2 + v(GATE)
RBG   BGOKH VSS 1meg
.ends tf_ldo_pass

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CST   VRECT VSS 800p
CRAIL VDD   VSS 100p
.ends tf_storage
