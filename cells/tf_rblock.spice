* ----------------------------------------------------------------------------
* tf_rblock.spice    reverse-blocking switch from VBR to VRECT
* ----------------------------------------------------------------------------
.subckt tf_rblock VBR VRECT MODH IBRB VSS

* switch
* The n-well sits on VRECT, so its drain diode can still charge VRECT from
* VBR before any bias exists.
XSW VRECT GATE VBR VRECT sg13_hv_pmos w=300u l=0.5u ng=30 ; 40 ohm at 1.6 V, 9 mV at 220 uA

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

* The gate capacitance of XPB couples the bare rectified wave of an open
* switch into SENSE, which then follows VBR and the switch never closes
* again. SENSE is therefore tied to VRECT at the carrier.
XCS SENSE VRECT cap_cmim w=36u l=36u                 ; 2 pF, seven times the XPB gate

* gate logic
* GATE is REV or MODH. MODH opens the switch on its rising edge, before the
* dip turns the bridge current round, because C_store would otherwise drain
* back into the tank for the 0.2 us that the comparator needs. The shunt on
* the pins holds the pin peak, so the open VBR cannot charge above it. With
* VRECT at zero every gate is low, so the switch starts closed.
XI1P REV  CMPO VRECT VRECT sg13_hv_pmos w=1u l=0.5u  ; reverse flag
XI1N REV  CMPO VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XL1P SET  REV  KEEP  VRECT sg13_hv_pmos w=2u l=0.5u  ; pull-up, REV and MODH in series
XL2P KEEP MODH VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XL1N SET  REV  VSS   VSS   sg13_hv_nmos w=1u l=0.6u  ; pull-down, REV beside MODH
XL2N SET  MODH VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XDRP GATE SET  VRECT VRECT sg13_hv_pmos w=8u l=0.5u  ; driver for the 150 fF switch gate
XDRN GATE SET  VSS   VSS   sg13_hv_nmos w=4u l=0.6u
.ends tf_rblock
