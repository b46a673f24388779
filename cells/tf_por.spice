* ----------------------------------------------------------------------------
* tf_por.spice    power-on reset and bandgap-ready flags
* ----------------------------------------------------------------------------
.subckt tf_por VRECT VDD VREF IBPOR RSTN RDYH BGOKH VSS

* ============================================================================
* bias
* ============================================================================
XMB0  IBPOR IBPOR VSS   VSS   sg13_hv_nmos w=1u l=2u ng=1    ; receiver, 0.5 uA
XMB1  SINK  IBPOR VSS   VSS   sg13_hv_nmos w=1u l=4u ng=1    ; 0.25 uA for the ready decision
XMB2  TAIL  IBPOR VSS   VSS   sg13_hv_nmos w=1u l=4u ng=1    ; 0.25 uA comparator tail
XMB3  PBIAS IBPOR VSS   VSS   sg13_hv_nmos w=1u l=8u ng=1    ; 0.125 uA into the PMOS mirror
XMP0  PBIAS PBIAS VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1    ; mirror diode, same unit as XMP1
XMP1  BGOKB PBIAS VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1    ; 0.125 uA pull-up

* ============================================================================
* bandgap ready
* ============================================================================
* BGOKB is pulled up by a copy of the bandgap bias and pulled down by twice
* that current once VREF turns XMV on, so the decision is a ratio of two
* bandgap currents at every VRECT. XCBG holds BGOKB high while VRECT rises
* and no bias flows yet. XMH keeps the flag once it is set.
XCBG  BGOKB VRECT cap_cmim w=8u l=8u                          ; 0.1 pF
XMV   BGOKB VREF  SINK  VSS   sg13_hv_nmos w=1u l=8u ng=1     ; trips near 0.9 V on VREF
XMH   BGOKB BGOKH SINK  VSS   sg13_hv_nmos w=1u l=1u ng=1     ; latches the flag once set, short for a firm hold
XMI1P BGOKH BGOKB VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1   ; strong, trips just below VRECT
XMI1N BGOKH BGOKB VSS   VSS   sg13_hv_nmos w=0.5u l=4u ng=1   ; weak, so the inverter trips near VRECT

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
