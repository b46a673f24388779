* ----------------------------------------------------------------------------
* tf_limiter.spice    shunt limiter on the bridge node
* ----------------------------------------------------------------------------
.subckt tf_limiter VBR VLIM MODH VSS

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
XMG PULL  VLIM  FOOT  VSS sg13_hv_nmos w=2u l=1u     ; drain sees VBR, so L above 0.6 um
XRP VBR   PULL  VSS       rppd w=0.5u l=2000u        ; 1.04 Mohm, the stage gain and its only current

* hold while modulating
* While MODH is high, and for about 0.5 us after it falls, the gain stage is
* cut from ground. With the blocking switch open, VBR carries the bare
* rectified wave, and its kicks through XCF would otherwise turn the shunt on
* and hold it on for the 1 us that PULL needs to recover, so that VBR never
* rises above VRECT again and the switch stays open after MOD falls.
XMF FOOT  HOLDB VSS   VSS sg13_hv_nmos w=4u l=0.6u   ; foot switch, 2 kohm beside the 1 Mohm load
XHN HOLDB MODH  VSS   VSS sg13_hv_nmos w=2u l=0.6u   ; hold at once on the rising edge
XHP HOLDB MODH  VBR   VBR sg13_hv_pmos w=0.5u l=20u  ; about 0.5 uA, sets the release delay
XHC HOLDB VSS   cap_cmim w=16u l=16u                 ; 0.4 pF, 0.5 us to the foot threshold

* shunt
XSH SHD   PULL  VBR   VBR sg13_hv_pmos w=400u l=0.5u ng=40  ; 10 mA at ss_cold with 2.9 V on VBR

* strap
* The silicided strap to ground is drawn as a resistor, so that benches can
* read the shunt current from its drop.
XST SHD   VSS   VSS       rsil w=10u l=2u            ; 2.3 ohm, 23 mV at 10 mA
.ends tf_limiter
