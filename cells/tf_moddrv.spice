* ----------------------------------------------------------------------------
* tf_moddrv.spice    MODH driver on VRECT
* ----------------------------------------------------------------------------
.subckt tf_moddrv IN RDYH VRECT OUT VSS

* ready gate
* INB is IN nand RDYH, so OUT stays low while RDYH is low whatever the
* shifter holds. XCI pulls INB up with VRECT before any device conducts,
* which turns XON on from the first threshold of a rising VRECT.
XGP1 INB   IN    VRECT VRECT sg13_hv_pmos w=1u l=0.5u ; 23 uA/um at 1.6 V ss_cold, a few ns into INB
XGP2 INB   RDYH  VRECT VRECT sg13_hv_pmos w=1u l=0.5u ; same as XGP1
XGN1 INB   IN    STACK VSS   sg13_hv_nmos w=2u l=0.6u ; on the output, so the late input sees no stack charge
XGN2 STACK RDYH  VSS   VSS   sg13_hv_nmos w=2u l=0.6u ; series pair at twice the unit
XCI  INB   VRECT cap_cmim w=6u l=6u                   ; 54 fF, about three times the gates on INB

* output stage
* MODH takes 0.68 pF at 1.6 V ss_cold and 0.96 pF at 3.5 V ff_hot within
* 20 ns of a rising edge (modulator gates, the limiter's hold and its 1 pF
* feed-forward cut through XKD, tf_rblock's keep-open pair, wiring). The
* falling edge sees about 0.21 to 0.28 pF, because HOLD keeps its charge.
XOP  OUT   INB   VRECT VRECT sg13_hv_pmos w=2u l=0.5u ; 23 uA/um at 1.6 V ss_cold, 1.1 pC in about 20 ns
XON  OUT   INB   VSS   VSS   sg13_hv_nmos w=2u l=0.6u ; 77 uA/um, a few ns into 0.21 pF, holds MODH against pin coupling
.ends tf_moddrv
