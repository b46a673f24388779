* ----------------------------------------------------------------------------
* tf_ldo_ea.spice    regulator error amplifier, first stage
* ----------------------------------------------------------------------------
.subckt tf_ldo_ea VRECT VREF FB IBEA CMP GATE VSS

* reference filter
* The reference moves with VRECT at the subcarrier while the tag modulates.
* The low-pass keeps most of that from the loop, which would otherwise pass
* it to the rail, and is short beside the slew-limited start-up.
XRF    VREF VRF  VSS rhigh w=0.5u l=35u  b=0                 $ 115 kohm, 0.9 us with XCF
XCF    VRF  VSS  cap_cmim w=73u l=73u                        $ 8 pF, large beside the gate of XMIR

* bias mirror
XMNB   IBEA IBEA VSS   VSS   sg13_hv_nmos w=4u  l=4u  ng=1 $ unit at 1 uA, long for mirror match
XMNT   TAIL IBEA VSS   VSS   sg13_hv_nmos w=8u  l=4u  ng=2 $ two units, 2 uA tail
XMNR   RT   IBEA VSS   VSS   sg13_hv_nmos w=2u  l=4u  ng=1 $ half unit, replica follower and cascode bias
XMNP   VPB  IBEA VSS   VSS   sg13_hv_nmos w=1u  l=4u  ng=1 $ quarter unit into the PMOS bias diode
XMPD   VPB  VPB  VRECT VRECT sg13_hv_pmos w=2u  l=4u  ng=1 $ PMOS bias diode
XMPS   VCN  VPB  VRECT VRECT sg13_hv_pmos w=2u  l=4u  ng=1 $ 0.25 uA into the cascode bias diode

* cascode bias
* RT copies the tail voltage from VREF rather than sharing the tail, so the
* cascode nodes stay put when FB runs far above VREF after a dropout. A shared
* tail lifts CMP with the rail, and the cascode then pulls GATE down through
* the Miller cap just as the rail overshoots.
XMRF   VRECT VREF RT    VSS   sg13_hv_nmos w=5u  l=10u ng=1 $ quarter of one input device at 0.25 uA, same density
XMNG   VCN  VCN  RT    VSS   sg13_hv_nmos w=1u  l=6u  ng=1 $ high density sets CMP about 0.12 V above the tail

* input pair
XMIF   CMPA FB   TAIL  VSS   sg13_hv_nmos w=20u l=10u ng=2 $ 200 um2 for offset, gm/ID near 14
XMIR   CMP  VRF  TAIL  VSS   sg13_hv_nmos w=20u l=10u ng=2 $ matched to XMIF

* cascodes
XMCA   DA   VCN  CMPA  VSS   sg13_hv_nmos w=10u l=1u  ng=1 $ weak inversion, low saturation voltage
XMCB   GATE VCN  CMP   VSS   sg13_hv_nmos w=10u l=1u  ng=1 $ matched to XMCA, takes the compensation current

* dummy compensation load
* VCN sags with VRECT in dropout and pulls CMP down with it. When VRECT
* returns, recharging the Miller cap through XMCB would pull GATE down and
* turn the pass device on hard. The same charge drawn on the CMPA side raises
* the mirror current, so the two cancel at GATE.
XCD    CMPA VSS  cap_cmim w=58u l=58u                      $ matches the 5 pF Miller cap on CMP

* keep-alive sinks
* While FB is far below VREF at start-up, XMIF is off and CMPA would float up
* to VCN less a threshold, charging XCD. Discharging it after FB crosses VREF
* held the mirror off for about 2.5 us and the rail overshot to 1.34 V. Equal
* sinks on both sides keep the cascodes conducting and cost no offset.
XMLA   CMPA IBEA VSS   VSS   sg13_hv_nmos w=2u  l=20u ng=1 $ 0.1 uA, long for match
XMLB   CMP  IBEA VSS   VSS   sg13_hv_nmos w=2u  l=20u ng=1 $ matched to XMLA

* load
XMPA   DA   DA   VRECT VRECT sg13_hv_pmos w=8u  l=8u  ng=2 $ strong inversion keeps its share of offset low
XMPB   GATE DA   VRECT VRECT sg13_hv_pmos w=8u  l=8u  ng=2 $ matched to XMPA, refers GATE to VRECT
.ends tf_ldo_ea
