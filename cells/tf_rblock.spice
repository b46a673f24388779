* ----------------------------------------------------------------------------
* tf_rblock.spice    reverse-blocking switch from VBR to VRECT
* ----------------------------------------------------------------------------
.subckt tf_rblock VBR VRECT MODH IBRB VSS

* switch
* The n-well sits on VRECT, so its drain diode can still charge VRECT from
* VBR before any bias exists. The switch is split. XSWS follows GATE, and
* the main part XSW follows GATEM, which stays open for 0.2 to 0.27 us after
* MODH falls. The held shunt still loads the tank then, and a closed 40 ohm
* switch would drain C_store into the pins and refill it in one step in a
* strong field. XSWS alone lets VRECT recover over that time instead.
XSW  VRECT GATEM VBR VRECT sg13_hv_pmos w=280u l=0.5u ng=28 ; with XSWS 40 ohm at 1.6 V, 9 mV at 220 uA
XSWS VRECT GATE  VBR VRECT sg13_hv_pmos w=20u l=0.5u ng=2   ; 0.3 to 0.6 kohm alone, the soft recharge after MOD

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
XDRP GATE SET  VRECT VRECT sg13_hv_pmos w=8u l=0.5u  ; driver for the soft switch gate
XDRN GATE SET  VSS   VSS   sg13_hv_nmos w=4u l=0.6u

* MODH stretched
* MODS is pulled to VRECT while MODH is high and falls through XDR once it
* is low, so its threshold crossing lags MODH by about the same time at any
* VRECT. XDR draws current only while the tag modulates.
XDIP MODB MODH VRECT VRECT sg13_hv_pmos w=1u l=0.5u  ; MODH inverted
XDIN MODB MODH VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XDP  MODS MODB VRECT VRECT sg13_hv_pmos w=2u l=0.5u  ; charges 0.5 pF within 10 ns
XDC  MODS VSS   cap_cmim w=18u l=18u                 ; 0.5 pF
XDR  MODS VSS   VSS       rppd w=0.5u l=1075u        ; 560 kohm, 0.28 us with XDC

* main switch gate
* GATEM is REV or MODH or MODS, so MODH opens both parts at once.
XM1P SETM  REV  KEEPM VRECT sg13_hv_pmos w=2u l=0.5u  ; pull-up, three in series
XM2P KEEPM MODH KEEPS VRECT sg13_hv_pmos w=2u l=0.5u
XM3P KEEPS MODS VRECT VRECT sg13_hv_pmos w=2u l=0.5u
XM1N SETM  REV  VSS   VSS   sg13_hv_nmos w=1u l=0.6u  ; pull-down, three beside each other
XM2N SETM  MODH VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XM3N SETM  MODS VSS   VSS   sg13_hv_nmos w=1u l=0.6u
XDMP GATEM SETM VRECT VRECT sg13_hv_pmos w=8u l=0.5u  ; driver for the main switch gate
XDMN GATEM SETM VSS   VSS   sg13_hv_nmos w=4u l=0.6u
.ends tf_rblock
