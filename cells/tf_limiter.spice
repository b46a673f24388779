* ----------------------------------------------------------------------------
* tf_limiter.spice    shunt limiter on the antenna pins
* ----------------------------------------------------------------------------
.subckt tf_limiter LA LB VBR VLIM MODH VSS

* ripple filter
* With the blocking switch open VBR carries the bare rectified wave, which
* the exponential chain and gain stage would rectify into a false drive.
* Both sit behind this filter, and only the feed-forward sees VBR itself.
XRF VBR   VBF   VSS       rppd w=0.5u l=50u          ; 26 kohm
XCFL VBF  VSS   cap_cmim w=36u l=36u                 ; 2 pF, 50 ns, a seventh of the 27 MHz ripple

* sense chain
* Two wide diodes under 1 Mohm put the onset near 2.1 V at ff_hot with
* about 0.5 uA in the chain, far below the 5 uA leak limit at 2.0 V.
XRS VBF   SENSE VSS       rppd w=0.5u l=2000u        ; 1.04 Mohm, its drop is the gain stage's Vsg
XD1 SENSE SENSE CHAIN VSS sg13_hv_nmos w=1.5u l=8u    ; weak inversion, the width trims the onset
XD2 CHAIN CHAIN VSS   VSS sg13_hv_nmos w=1.5u l=8u    ; same as XD1 so both track

* gain stage
* Its drop across the load is the shunt drive, ground referenced, so the
* stage swings the shunt from off to 10 mA within about 50 mV of VBR.
XMG VLIM  SENSE VBF   VBF sg13_hv_pmos w=64u l=1u    ; wide, so an overdrive slews the shunt gate at 10 V/us
XRL VLIM  VSS   VSS       rppd w=0.5u l=290u         ; 150 kohm

* feed-forward
* A fast rise of VBR reaches the drive through this capacitor before the
* 1 Mohm nodes can follow, so a field step turns the shunt on before VBR
* passes the clamp.
XCF VBF   VLIM  cap_cmim w=26u l=26u                 ; 1 pF

* hold while modulating
* The drive is sampled onto the shunt gates from the rising edge of MODH
* until about 0.5 us after it falls, so the shunt keeps the current that
* it drew before the dip.
XHN HOLDB MODH  VSS   VSS sg13_hv_nmos w=2u l=0.6u   ; hold at once on the rising edge
XHP HOLDB MODH  VBR   VBR sg13_hv_pmos w=0.5u l=20u  ; about 0.5 uA, sets the release delay
XHC HOLDB VBR   cap_cmim w=22u l=22u                 ; 0.7 pF, 0.5 us to the inverter threshold
XIP HOLD  HOLDB VBR   VBR sg13_hv_pmos w=1u l=0.5u
XIN HOLD  HOLDB VSS   VSS sg13_hv_nmos w=1u l=0.6u
XSN VLIM  HOLDB SHG   VSS sg13_hv_nmos w=1u l=0.6u   ; sampling switch, small for little charge
XSP VLIM  HOLD  SHG   VBR sg13_hv_pmos w=1u l=0.5u
XCH SHG   VSS   cap_cmim w=26u l=26u                 ; 1 pF

* shunt
* The pins swing in opposite phase, so the drain kicks of the two devices
* on the held gate node cancel to first order.
XSA LA    SHG   VSS   VSS sg13_hv_nmos w=120u l=0.6u ng=12 ; 11 mA at ss_cold with 2 V of drive
XSB LB    SHG   VSS   VSS sg13_hv_nmos w=120u l=0.6u ng=12 ; mirror of XSA
.ends tf_limiter
