* ----------------------------------------------------------------------------
* tf_por.spice    power-on reset and bandgap-ready flags
* ----------------------------------------------------------------------------
.subckt tf_por VRECT VDD VREF IBPOR RSTN RDYH BGOKH VSS

* ============================================================================
* bias
* ============================================================================
XMB0  IBPOR IBPOR VSS   VSS   sg13_hv_nmos w=1u l=2u ng=1    ; receiver, 0.5 uA
XMB1  SINK  IBPOR VSS   VSS   sg13_hv_nmos w=1u l=2u ng=1    ; 0.5 uA for the ready detector
XMB2  TAIL  IBPOR VSS   VSS   sg13_hv_nmos w=1u l=4u ng=1    ; 0.25 uA comparator tail

* ============================================================================
* bandgap ready
* ============================================================================
* BGOKB is held high by a weak pull-up and only falls when the bias current
* flows and VREF is above about one NMOS threshold. XCBG slows the fall so
* that the start-up overshoot of VREF has settled before BGOKH rises.
XMPU1 BGOKB VSS   VRECT VRECT sg13_hv_pmos w=0.5u l=150u ng=1  ; weak pull-up, below the 0.5 uA sink
XMV   BGOKB VREF  SINK  VSS   sg13_hv_nmos w=1u l=1u ng=1
XCBG  BGOKB VRECT cap_cmim w=26u l=26u                        ; 1 pF to VRECT, so BGOKB follows a fast ramp
XMI1P BGOKH BGOKB VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
XMI1N BGOKH BGOKB VSS   VSS   sg13_hv_nmos w=1u l=0.6u ng=1

* ============================================================================
* rail comparator
* ============================================================================
* W ratio 16 puts the trip about 0.1 V below VREF, near 1.1 V on the rail.
XMCA  MIRROR VDD  TAIL  VSS   sg13_hv_nmos w=16u l=1u ng=2
XMCB  RAILOK VREF TAIL  VSS   sg13_hv_nmos w=1u l=1u ng=1
XMCP  MIRROR MIRROR VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1
XMCO  RAILOK MIRROR VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1
XMCK  RAILOK BGOKB VSS  VSS   sg13_hv_nmos w=1u l=0.6u ng=1  ; no rail flag before the bandgap
XCRD  RAILOK VSS   cap_cmim w=12u l=12u                       ; 0.2 pF, about 1 us
XMI2P RESET  RAILOK VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
XMI2N RESET  RAILOK VSS   VSS   sg13_hv_nmos w=1u l=0.6u ng=1

* ============================================================================
* reset on the rail
* ============================================================================
* RESET comes from the VRECT domain, so it drives only the thick-oxide pull-down.
XMRD  RSTRAW RESET VSS  VSS   sg13_hv_nmos w=1u l=0.6u ng=1
XMRU  RSTRAW VSS   VDD  VDD   sg13_lv_pmos w=0.15u l=10u ng=1 ; weak pull-up, 20 nA
XMR1P RSTB  RSTRAW VDD  VDD   sg13_lv_pmos w=1u l=0.13u ng=1
XMR1N RSTB  RSTRAW VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2P RSTN  RSTB   VDD  VDD   sg13_lv_pmos w=1u l=0.13u ng=1
XMR2N RSTN  RSTB   VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ============================================================================
* ready flag back in the VRECT domain
* ============================================================================
XMPU2 RDYB  VSS   VRECT VRECT sg13_hv_pmos w=0.5u l=150u ng=1
XCRDY RDYB  VRECT cap_cmim w=12u l=12u                         ; 0.2 pF to VRECT, so RDYB follows a fast ramp
XMRS  RDYB  RSTN  VSS   VSS   sg13_hv_nmos w=2u l=0.6u ng=1
XMI3P RDYH  RDYB  VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
XMI3N RDYH  RDYB  VSS   VSS   sg13_hv_nmos w=1u l=0.6u ng=1

.ends tf_por
