* ----------------------------------------------------------------------------
* tf_rect.spice    cross-coupled NMOS-PMOS bridge rectifier
* ----------------------------------------------------------------------------
.subckt tf_rect LA LB VBR VSS

* low side
* The gates see the full differential swing, so every switch has the
* thick-oxide rating lengths.
XN1 LA  LB  VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4   ; triode at the peak, 0.1 V at 1 mA
XN2 LB  LA  VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4   ; mirror of XN1

* high side
XP1 LA  LB  VBR VBR sg13_hv_pmos w=120u l=0.5u ng=12 ; three times XN1 for the lower hole mobility
XP2 LB  LA  VBR VBR sg13_hv_pmos w=120u l=0.5u ng=12 ; mirror of XP1

* bridge node
* 10 pF smooths VBR over a carrier cycle, so the blocking comparator sees a
* level and not the 27 MHz ripple.
XCB VBR VSS cap_cmim w=82u l=82u                     ; 10 pF
.ends tf_rect
