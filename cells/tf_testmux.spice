* ----------------------------------------------------------------------------
* tf_testmux.spice    test node selection onto the test buffer
* ----------------------------------------------------------------------------
.subckt tf_testmux VREF VRAIL VPTAT VLIM SELH0 SELH1 SELH2 SELH3 SELB0 SELB1 SELB2 SELB3 OUT VRECT VSS

* gates
* Only a buffer gate hangs on OUT, so small devices settle in nanoseconds
* and keep the charge kick on VREF small.
* VPTAT is the emitter node of the bandgap's second diode group, and the
* buffer gate (about 1 pF) swings by up to 1.1 V when it is selected. Fed in
* at once, that charge lifted VPTAT by 0.5 V and tipped the core into a slow
* collapse that reset the controller, so that leg runs through XRP2. XRP2
* sits between two gates: on the emitter node its body capacitance slowed
* the bandgap's start-up at ff_hot from 7.9 to 12.7 us, and left on the bus
* it charged to the bus level and dumped that into VPTAT at selection.
XN0 VREF  SELH0 OUT VSS   sg13_hv_nmos w=1u l=0.6u   ; passes the low half
XP0 VREF  SELB0 OUT VRECT sg13_hv_pmos w=2u l=0.5u   ; passes the high half
XN1 VRAIL SELH1 OUT VSS   sg13_hv_nmos w=1u l=0.6u
XP1 VRAIL SELB1 OUT VRECT sg13_hv_pmos w=2u l=0.5u
XN2 VPTAT SELH2 VPTA VSS   sg13_hv_nmos w=1u l=0.6u
XP2 VPTAT SELB2 VPTA VRECT sg13_hv_pmos w=2u l=0.5u
XRP2 VPTA VPTB VSS       rhigh w=0.5u l=3675u        ; 12 Mohm, feeds the bus charge into the emitter node at 0.1 uA at most
XN2B VPTB SELH2 OUT VSS   sg13_hv_nmos w=1u l=0.6u   ; isolates XRP2 from the bus while deselected
XP2B VPTB SELB2 OUT VRECT sg13_hv_pmos w=2u l=0.5u   ; same as XP2
XN3 VLIM  SELH3 OUT VSS   sg13_hv_nmos w=1u l=0.6u
XP3 VLIM  SELB3 OUT VRECT sg13_hv_pmos w=2u l=0.5u

.ends tf_testmux
