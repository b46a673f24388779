* ----------------------------------------------------------------------------
* bg_loop_standin.spice    two-pole loop of known phase margin
* ----------------------------------------------------------------------------
* Loop gain {gain} with poles at {pole1} and {pole2}. The first stage inverts
* and the second does not, so the bench reads a negative-feedback loop.
.subckt tf_bandgap_loop VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF AMP DRIVE VSS
VLEV  VCORE VSS {level}
RFIL  VCORE VREF  1k
G1    N1    VSS   DRIVE VSS {gain/1meg}
R1    N1    VSS   1meg
C1    N1    VSS   {1/(6.283185307*1meg*pole1)}
G2    VSS   AMP   N1    VSS 1u
R2    AMP   VSS   1meg
C2    AMP   VSS   {1/(6.283185307*1meg*pole2)}
RPT   VPTAT VSS   1meg
RBEA  VRECT IBEA  1meg
RBPR  VRECT IBPOR 1meg
RBRB  VRECT IBRB  1meg
RBBF  VRECT IBBUF 1meg
.ends tf_bandgap_loop
