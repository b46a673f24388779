* ----------------------------------------------------------------------------
* powerup_standin.spice    shifter outputs with a set overlap
* ----------------------------------------------------------------------------
* The modulator gate pulses to 0.2 V and the rail settles 20 mV low. Gate 0
* closes by its NMOS from 10 us to 20 us and gate 2 by its PMOS from 15 us to
* 25 us. SELH1 sits at drive1 for the whole run, 0.4 V above the lower of its
* input and TBIN by default, so gate 1 stays open although SELH1 is above
* half of VBYP. Gate 3 has SELB3 level with its input and stays open.
.param drive1 = 1.3

.param standin_preset = 0.3

* The MOD shifter's latch node holds its preset of standin_preset.
.subckt tf_preset_probe VSS
BLOW  LOWSIDE VSS v = standin_preset
RLOW  LOWSIDE VSS 1meg
.ends tf_preset_probe

.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
BMODH MODH  VSS v = time > 5u && time < 6u ? 0.2 : 0
BRAIL VDD   VSS v = 1.18

* test mux inputs and output
BVREF VREF  VSS v = 1.2
BPTAT VPTAT VSS v = 0.6
BVLIM VLIM  VSS v = 1.0
BTBIN TBIN  VSS v = 0.9

* shifter outputs
BSEL0 SELH0 VSS v = time > 10u && time < 20u ? v(VBYP) : 0
BSEB0 SELB0 VSS v = 2.0
BSEL1 SELH1 VSS v = drive1
BSEB1 SELB1 VSS v = 2.0
BSEL2 SELH2 VSS v = 0
BSEB2 SELB2 VSS v = time > 15u && time < 25u ? 0 : 2.0
BSEL3 SELH3 VSS v = 0
BSEB3 SELB3 VSS v = 1.0

RLA   LA VSS 1meg
RLB   LB VSS 1meg
RATB  ATB VSS 1meg
RMOD  MOD VSS 1meg
RTCK  TCK VSS 1meg
RTDI  TDI VSS 1meg
XLSMOD VSS tf_preset_probe
.ends tagfront
