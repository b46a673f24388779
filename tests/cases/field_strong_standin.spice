* ----------------------------------------------------------------------------
* field_strong_standin.spice    antenna pins of known swing
* ----------------------------------------------------------------------------
* The pins are forced, LA to la_dc + la_amp sin(wt) and LB to lb_dc, so the
* bridge gates see la_dc + la_amp - lb_dc at most and the deeper pin is the
* larger of la_amp - la_dc and -lb_dc. XSA stands for the device on LA,
* whose current counts only while LA is above ground, two thirds of the
* time at la_dc = 1 and la_amp = 2. Behind 40 ohm it passes a 0.5 us mean of
* 10 mA from 12.5 us or earlier.
.subckt tf_limiter LA LB VBR VLIM MODH VSS
BLIM VBR VSS i = 1u * exp((v(VBR) - 2.1) / 0.1)
RLIM VLIM VSS 1meg
BDRV DRIVE VSS v = 0.05e6 * time + 12.5m
RSA  DRIVE DA 40
VGA  GA VSS 3.3
XSA  DA GA VSS VSS sg13_hv_nmos w=2000u l=0.6u ng=200
XSB  LB VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends tf_limiter

.subckt tf_tank LA LB VSS
VLA  LA VSS sin({la_dc} {la_amp} 13.56meg)
VLB  LB VSS {lb_dc}
.ends tf_tank

.subckt tf_rect LA LB VBR VSS
BVBR VBR VSS v = 2.0 + 0.05e6 * time
.ends tf_rect

.subckt tf_modulator LA LB MODH VSS
RMOD LA LB 1g
.ends tf_modulator

.subckt tf_rblock VBR VRECT MODH IBRB VSS
RSW  VBR VRECT 1
RIB  IBRB VSS 1meg
.ends tf_rblock

.subckt tf_storage VRECT VREG VDD VSS
RREG VRECT VREG 1m
CST  VRECT VSS 1p
RDD  VDD VSS 1meg
.ends tf_storage
