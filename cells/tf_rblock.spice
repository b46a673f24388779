* ----------------------------------------------------------------------------
* tf_rblock.spice    reverse-blocking switch from VBR to VRECT
* ----------------------------------------------------------------------------
.subckt tf_rblock VBR VRECT MODH IBRB VSS

* switch
* The n-well sits on VRECT, so its drain diode can still charge VRECT from
* VBR before any bias exists.
XSW SWD   GATE VBR VRECT sg13_hv_pmos w=300u l=0.5u ng=30  ; 40 ohm at 1.6 V, 9 mV at 220 uA

* strap
* The silicided strap to VRECT is drawn as a resistor, so that benches can
* read the direction of the switch current from its drop.
XST SWD   VRECT VSS rsil w=10u l=2u                  ; 2.3 ohm, 0.5 mV at 220 uA

* bias
XNB IBRB IBRB VSS VSS sg13_hv_nmos w=2u l=8u         ; 0.5 uA in, long for mirror accuracy
XNA SENSE  IBRB VSS VSS sg13_hv_nmos w=1u l=8u       ; 0.25 uA into the reference leg
XNC CMPO   IBRB VSS VSS sg13_hv_nmos w=1u l=8u       ; 0.25 uA into the sense leg

* common-gate comparator
* XPB is nine eighths of XPA, so the switch stays closed until VRECT leads
* VBR by about 4 mV, a reverse current near 100 uA. A forward threshold
* would open the switch in every carrier cycle, since the forward drop at
* 220 uA is only 9 mV, and VBR would then spike above VRECT.
XPA SENSE SENSE VRECT VRECT sg13_hv_pmos w=16u l=4u ng=8 ; weak inversion, 8 fingers
XPB CMPO  SENSE VBR   VBR   sg13_hv_pmos w=18u l=4u ng=9 ; 9 fingers of the same unit

* gate logic
* GATE is low only while VBR leads and MODH is low. With VRECT at zero
* every gate is low, so the switch starts closed.
XI1P REV  CMPO VRECT VRECT sg13_hv_pmos w=1u l=0.5u  ; reverse flag
XI1N REV  CMPO VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XO1P OR1  REV  OR2   VRECT sg13_hv_pmos w=2u l=0.5u  ; NOR of REV and MODH
XO2P OR2  MODH VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XO1N OR1  REV  VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XO2N OR1  MODH VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XDRP GATE OR1  VRECT VRECT sg13_hv_pmos w=8u l=0.5u  ; driver for the 150 fF switch gate
XDRN GATE OR1  VSS   VSS   sg13_hv_nmos w=4u l=0.6u
.ends tf_rblock
