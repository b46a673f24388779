* ----------------------------------------------------------------------------
* tf_limiter.spice    shunt limiter on the antenna pins
* ----------------------------------------------------------------------------
.subckt tf_limiter LA LB VBR VLIM MODH VSS

* ripple filter
* With the blocking switch open VBR carries the bare rectified wave, which
* the exponential chain and gain stage would rectify into a false drive.
* Any capacitance on VBF also bypasses the degeneration of the gain stage,
* and 0.5 pF (6 ns) gave 25 % overshoot on envelope steps, so the pole is
* kept near 1.3 ns and the drive is held while the switch is open.
XRF VBR   VBF   VSS       rppd w=0.5u l=25u          ; 13 kohm, also degenerates the gain stage for stability
XCFL VBF  VSS   cap_cmim w=8u l=8u                   ; 0.1 pF

* sense chain
* Two long diodes under 1 Mohm put the onset near 2.1 V at ff_hot with
* about 0.5 uA in the chain, far below the 5 uA leak limit at 2.0 V.
XRS VBF   SENSE VSS       rppd w=0.5u l=2000u        ; 1.04 Mohm, its drop is the gain stage's Vsg
XD1 SENSE SENSE CHAIN VSS sg13_hv_nmos w=1.3u l=8u   ; weak inversion, the width trims the onset
XD2 CHAIN CHAIN VSS   VSS sg13_hv_nmos w=1.3u l=8u   ; same as XD1 so both track

* gain stage
* Its drop across the load is the shunt drive, ground referenced, so the
* shunt goes from 1 uA to 10 mA within about 0.4 V of VBR.
XMG VLIM  SENSE VBF   VBF sg13_hv_pmos w=64u l=1u    ; wide, so an overdrive slews the drive quickly
XRL VLIM  LOAD  VSS       rppd w=0.5u l=193u         ; 100 kohm, the drive pole above the loop's crossover
XRH LOAD  HOLDB VSS   VSS sg13_hv_nmos w=2u l=0.6u   ; hold switch, opens the load

* feed-forward
* The gate of XFF lags VBF by 0.6 us, so a rise faster than about 1 V/us
* drives the shunt before the gain stage can. A falling VBF turns it off,
* so the dip of a modulated half-period never reaches the drive.
XRD VBF   DIFF  VSS       rppd w=0.5u l=1150u        ; 600 kohm
XCD DIFF  VSS   cap_cmim w=26u l=26u                 ; 1 pF
XFF FFD   DIFF  VBF   VBF sg13_hv_pmos w=16u l=0.5u
XFG FFD   FFEN  VLIM  VSS sg13_hv_nmos w=4u l=0.6u   ; cut while modulating

* feed-forward cut while modulating
* VBR follows the dip down while the blocking switch is open and jumps back
* when MOD falls, which the feed-forward takes for a field step. At ff_hot
* it then drove the shunt fully on, the held drive kept it there and VRECT
* collapsed. HOLD keeps the feed-forward cut from the rising edge of MODH
* until about 0.5 us after the falling edge. HOLD is low at power-up, so
* the feed-forward is armed from the first field edge.
XKD MODH  MODH  HOLD  VSS sg13_hv_nmos w=2u l=0.6u   ; charges HOLD within 20 ns
XKC HOLD  VSS   cap_cmim w=26u l=26u                 ; 1 pF
XKR HOLD  VSS   VSS       rppd w=0.5u l=1150u        ; 600 kohm, 0.6 us
XKP FFEN  HOLD  VBR   VBR sg13_hv_pmos w=0.5u l=2u   ; weak, so the threshold sits near 0.5 V
XKN FFEN  HOLD  VSS   VSS sg13_hv_nmos w=2u l=0.6u

* hold while modulating
* The load of the gain stage is opened from the rising edge of MODH until
* about 0.13 us after it falls, so the shunt gates hold their charge and the
* shunt keeps the current that it drew before the dip. The stage itself can
* still raise the drive if VBR rises meanwhile. A release of 0.5 us let the
* raised drive sink C_store through the closed switch at ff_hot, and VRECT
* fell to 1.33 V in the 10 mA field.
XHN HOLDB MODH  VSS   VSS sg13_hv_nmos w=2u l=0.6u   ; hold at once on the rising edge
XHP HOLDB MODH  VBR   VBR sg13_hv_pmos w=0.5u l=20u  ; about 0.5 uA, sets the release delay
XHC HOLDB VSS   cap_cmim w=8u l=8u                   ; 0.1 pF, 0.13 us to the switch threshold

* shunt
* The pins swing in opposite phase, so the drain kicks of the two devices
* on the held drive cancel to first order.
XSA LA    VLIM   VSS   VSS sg13_hv_nmos w=120u l=0.6u ng=12 ; 10 mA at ss_cold with about 1.4 V of drive
XSB LB    VLIM   VSS   VSS sg13_hv_nmos w=120u l=0.6u ng=12 ; mirror of XSA
.ends tf_limiter
