* ----------------------------------------------------------------------------
* powerup_standin_open.spice    shifter outputs without the PMOS drives
* ----------------------------------------------------------------------------
* SELB0 to SELB3 and TBIN are missing, so no gate can be judged.
.param standin_preset = 0.3

* The MOD shifter's latch node holds its preset of standin_preset.
.subckt tf_preset_probe VSS
BLOW  LOWSIDE VSS v = standin_preset
RLOW  LOWSIDE VSS 1meg
.ends tf_preset_probe

.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
BMODH MODH  VSS v = 0
BRAIL VDD   VSS v = 1.2
BVREF VREF  VSS v = 1.2
BPTAT VPTAT VSS v = 0.6
BVLIM VLIM  VSS v = 1.0
BSEL0 SELH0 VSS v = v(VBYP)
BSEL1 SELH1 VSS v = 0
BSEL2 SELH2 VSS v = 0
BSEL3 SELH3 VSS v = 0
RLA   LA VSS 1meg
RLB   LB VSS 1meg
RATB  ATB VSS 1meg
RMOD  MOD VSS 1meg
RTCK  TCK VSS 1meg
RTDI  TDI VSS 1meg
XLSMOD VSS tf_preset_probe
.ends tagfront
