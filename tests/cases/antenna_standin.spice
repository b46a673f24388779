* ----------------------------------------------------------------------------
* antenna_standin.spice    antenna side of known behaviour
* ----------------------------------------------------------------------------
* A 10 kohm antenna load and a 200 ohm modulator eased in over about 20 ns,
* so the dip is 196.1 / |200.1 + j272.6| against 0.9992, 42.0 %. VBR sits at
* 2.1 V and VRECT at 2.0 V, or 1.8 V while MODH is high, both 50 mV lower
* from 25 us on. Each part of the switch then carries 0.35 V through 10 kohm
* and its own 85 ohm while MODH is high, 34.7 uA, less a few ns at the MOD
* edge, 69 uA for both. Their n-well sits on VRECT, as in tf_rblock, and VBR
* is set by standin_vbr. The
* drive droops by 30 mV over the held half-period from 29.41 us to 30.58 us.
.param standin_vbr=2.1

.subckt tf_tank LA LB VSS
RANT LA LB 10k
RLA  LA VSS 10meg
RLB  LB VSS 10meg
.ends tf_tank

.subckt tf_modulator LA LB MODH VSS
RMODF MODH MODF 1k
CMODF MODF VSS 20p
BMOD  LA LB i = v(LA, LB) / 200 * max(0, min(1, (v(MODF) - 0.3) / 0.6))
.ends tf_modulator

.subckt tf_rect LA LB VBR VSS
VVBR VBR VSS {standin_vbr}
.ends tf_rect

.subckt tf_rblock VBR VRECT MODH IBRB VSS
RMF  MODH MF 1k
CMF  MF VSS 10p
BREC VRECT VSS v = 2.0 - 0.2 * max(0, min(1, (v(MF) - 0.8) / 0.4)) - (time > 25u ? 0.05 : 0)
RSW  VBR SWS 10k
XSW  VRECT 0 SWS VRECT sg13_hv_pmos w=100u l=0.5u
RSWS VBR SWSS 10k
XSWS VRECT 0 SWSS VRECT sg13_hv_pmos w=100u l=0.5u
RIB  IBRB VSS 1meg
.ends tf_rblock

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
RDD  VDD VSS 1meg
.ends tf_storage

.subckt tf_limiter LA LB VBR VLIM MODH VSS
BDRV VLIM VSS v = 0.5 - 0.03 * (time - 29.41u) / 1.17u
XSA  LA VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
XSB  LB VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends tf_limiter

* MOD path: the input buffer passes MOD, the shifter gives VRECT while its
* input is above 0.6 V, and the driver passes its input.
.subckt tf_inputs MOD TCK TDI MODI TCKI TDII VDD VSS
BMODI MODI VSS v = v(MOD)
RMOD  MOD  VSS 1meg
RTCK  TCKI VSS 1meg
RTDI  TDII VSS 1meg
.ends tf_inputs

.subckt tf_lvlshift A B VDD RDYH VRECT OUT OUTB VSS
BOUT  OUT  VSS v = v(A) > 0.6 ? v(VRECT) : 0
BOUTB OUTB VSS v = v(VRECT) - v(OUT)
.ends tf_lvlshift

.subckt tf_moddrv IN RDYH VRECT OUT VSS
BOUT  OUT  VSS v = v(IN)
.ends tf_moddrv
