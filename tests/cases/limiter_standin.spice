* ----------------------------------------------------------------------------
* limiter_standin.spice    antenna side with a known limiter
* ----------------------------------------------------------------------------
* Leak: 1 uA at 2.1 V and a decade for every 230 mV, so 0.368 uA at 2.0 V.
* Clamp: VBR and VRECT ramp from 2.0 V by 50 mV/us. XSA, fully on behind
* 80 ohm, takes (50 mV/us * t + 12.5 mV) / 81.5 ohm, whose 0.5 us means
* are 9.82 mA over 15.5 to 16 us and 10.12 mA over 16 to 16.5 us. VRECT
* averages 2.8125 V in that window and peaks at 2.825 V less 0.3 mV across
* the 1 ohm switch, and VBR peaks at 2.825 V.
.subckt tf_limiter LA LB VBR VLIM MODH VSS
BLIM VBR VSS i = 1u * exp((v(VBR) - 2.1) / 0.1)
RLIM VLIM VSS 1meg
BDRV DRIVE VSS v = 0.05e6 * time + 12.5m
RSA  DRIVE DA 80
VGA  GA VSS 3.3
XSA  DA GA VSS VSS sg13_hv_nmos w=2000u l=0.6u ng=200
XSB  LB VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends tf_limiter

* LB sits at standin_pin, so LA, the drain of XSA in the real limiter, stays
* above ground at the default and below it at -10 V, where the same current
* is a return that no shunt row counts.
.param standin_pin=10
.subckt tf_tank LA LB VSS
RANT LA LB 10k
RLA  LA VSS 10meg
VLB  LB VSS {standin_pin}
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
