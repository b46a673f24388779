* ----------------------------------------------------------------------------
* powerup_standin.spice    shifter outputs with a set overlap
* ----------------------------------------------------------------------------
* The modulator gate pulses to 0.2 V, gates 0 and 2 close together for a
* while, and the rail settles 20 mV low.
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
BMODH MODH  VSS v = time > 5u && time < 6u ? 0.2 : 0
BSEL0 SELH0 VSS v = time > 10u && time < 20u ? v(VBYP) : 0
BSEL2 SELH2 VSS v = time > 15u && time < 25u ? v(VBYP) : 0
RSEL1 SELH1 VSS 1meg
RSEL3 SELH3 VSS 1meg
BRAIL VDD   VSS v = 1.18
RLA   LA VSS 1meg
RLB   LB VSS 1meg
RATB  ATB VSS 1meg
RMOD  MOD VSS 1meg
RTCK  TCK VSS 1meg
RTDI  TDI VSS 1meg
.ends tagfront
