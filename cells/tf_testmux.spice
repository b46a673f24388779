* ----------------------------------------------------------------------------
* tf_testmux.spice    four transmission gates onto the test buffer
* ----------------------------------------------------------------------------
.subckt tf_testmux VREF VRAIL VPTAT VLIM SELH0 SELH1 SELH2 SELH3 SELB0 SELB1 SELB2 SELB3 OUT VRECT VSS

* gates
* Only a buffer gate hangs on OUT, so small devices settle in nanoseconds
* and keep the charge kick on VREF small.
* VPTAT is the emitter node of the bandgap's second diode group, and the
* buffer gate (about 1 pF) swings by up to 1.1 V when it is selected. Fed in
* at once, that charge lifted VPTAT by 0.5 V and tipped the core into a slow
* collapse that reset the controller, so that leg runs through XRP2.
XN0 VREF  SELH0 OUT VSS   sg13_hv_nmos w=1u l=0.6u   ; passes the low half
XP0 VREF  SELB0 OUT VRECT sg13_hv_pmos w=2u l=0.5u   ; passes the high half
XN1 VRAIL SELH1 OUT VSS   sg13_hv_nmos w=1u l=0.6u
XP1 VRAIL SELB1 OUT VRECT sg13_hv_pmos w=2u l=0.5u
XRP2 VPTAT VPTS VSS      rhigh w=0.5u l=7350u        ; 24 Mohm, feeds the bus charge into the emitter node at 50 nA at most
XN2 VPTS  SELH2 OUT VSS   sg13_hv_nmos w=1u l=0.6u
XP2 VPTS  SELB2 OUT VRECT sg13_hv_pmos w=2u l=0.5u
XN3 VLIM  SELH3 OUT VSS   sg13_hv_nmos w=1u l=0.6u
XP3 VLIM  SELB3 OUT VRECT sg13_hv_pmos w=2u l=0.5u

.ends tf_testmux
