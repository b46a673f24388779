* ----------------------------------------------------------------------------
* tf_testbuf.spice    unity-gain buffer onto the analog test bus
* ----------------------------------------------------------------------------
.subckt tf_testbuf IN ATB TESTH TESTB IBBUF VRECT VSS

* bias input, always biased by the bandgap
XNB    IBBUF IBBUF VSS   VSS   sg13_hv_nmos w=4u  l=4u  ng=1 $ unit at 1 uA

* PMOS bias branch, gated
XNP    NP    IBBUF VSS   VSS   sg13_hv_nmos w=1u  l=4u  ng=1 $ quarter unit, 0.25 uA
XNEP   VPB   TESTH NP    VSS   sg13_hv_nmos w=2u  l=0.6u ng=1 $ enable switch, sees VRECT on its gate
XPD    VPB   VPB   VRECT VRECT sg13_hv_pmos w=2u  l=4u  ng=1 $ PMOS unit at 0.25 uA
XPEP   VPB   TESTH VRECT VRECT sg13_hv_pmos w=1u  l=0.5u ng=1 $ parks VPB at VRECT while disabled

* input pair, inverting side fed back from ATB
XPT    TAIL  VPB   VRECT VRECT sg13_hv_pmos w=8u  l=4u  ng=4 $ four units, 1.0 uA tail
XPIN   DA    ATB   TAIL  VRECT sg13_hv_pmos w=20u l=16u ng=2 $ 320 um2, 0.48 mV of the offset, gm/ID near 12, small for the charge kick on VREF
XPIP   O1    IN    TAIL  VRECT sg13_hv_pmos w=20u l=16u ng=2 $ matched to XPIN
XNMA   DA    DA    VSS   VSS   sg13_hv_nmos w=8u  l=40u ng=2 $ W/L 1/5 keeps its gm, and so its share of offset, low
XNMB   O1    DA    VSS   VSS   sg13_hv_nmos w=8u  l=40u ng=2 $ matched to XNMA

* output stage
XNO    ATB   O1    VSS   VSS   sg13_hv_nmos w=9u  l=1u  ng=1 $ W/L 9, systematic offset left to the loop gain
XPO    ATB   VPB   VRECT VRECT sg13_hv_pmos w=26u l=4u  ng=13 $ thirteen units, 3.25 uA pull-up, sets the rising slew into 50 pF
XNEO   O1    TESTB VSS   VSS   sg13_hv_nmos w=1u  l=0.6u ng=1 $ holds XNO off while disabled
XNIN   IN    TESTB VSS   VSS   sg13_hv_nmos w=1u  l=0.6u ng=1 $ same unit as XNEO, holds the input low while disabled so it never rests at VRECT

* compensation
* The first stage must slew CC faster than XPO slews the 50 pF bus, or O1
* falls to ground while the bus rises and the bus overshoots until O1
* climbs back, which left the bus 6 mV off 50 us after selection at ss_cold.
XCC    ATB   CZ    cap_cmim w=80u l=80u                          $ 9.6 pF
XRZ    CZ    O1    VSS rppd w=0.5u l=48u b=0                     $ about 25 kohm, near 1/gm of XNO
.ends tf_testbuf
