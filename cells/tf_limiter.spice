* ----------------------------------------------------------------------------
* tf_limiter.spice    shunt limiter on the bridge node
* ----------------------------------------------------------------------------
.subckt tf_limiter VBR VLIM VSS

* sense chain
* Two long diodes and 1 Mohm put the onset near 2.1 V at ff_hot with
* about 0.5 uA in the chain, far below the 5 uA leak limit at 2.0 V.
XD1 VBR   VBR   CHAIN VSS sg13_hv_nmos w=2u l=2u     ; moderate inversion at 0.5 uA
XD2 CHAIN CHAIN VLIM  VSS sg13_hv_nmos w=2u l=2u     ; same as XD1 so both track
XRS VLIM  VSS   VSS       rppd w=0.5u l=2000u        ; 1.04 Mohm sets the chain current

* speed-up
* A fast rise of VBR reaches the gain stage through this capacitor while the
* 1 Mohm nodes are still slewing, which holds the overshoot of a current
* step down and adds phase lead to the loop.
XCF VBR   VLIM  cap_cmim w=45u l=45u                 ; 3 pF, ten times the VLIM node

* gain stage
* One inverting stage lets the shunt swing from off to 10 mA within about
* 0.2 V of VBR, so the corner window is set by three thresholds only.
XMG PULL  VLIM  VSS   VSS sg13_hv_nmos w=2u l=1u     ; drain sees VBR, so L above 0.6 um
XRP VBR   PULL  VSS       rppd w=0.5u l=2000u        ; 1.04 Mohm, the stage gain and its only current

* shunt
XSH SHD   PULL  VBR   VBR sg13_hv_pmos w=400u l=0.5u ng=40  ; 10 mA at ss_cold with 2.9 V on VBR

* strap
* The silicided strap to ground is drawn as a resistor, so that benches can
* read the shunt current from its drop.
XST SHD   VSS   VSS       rsil w=10u l=2u            ; 2.3 ohm, 23 mV at 10 mA
.ends tf_limiter
