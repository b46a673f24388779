* ----------------------------------------------------------------------------
* field_modstrong_standin.spice    stand-in for the modulated strong-field deck
* ----------------------------------------------------------------------------
* A 10 kohm antenna load. The rail rises to 1.2 V with 2 us from standin_up,
* and moves by standin_early while MOD is high before 40 us and by
* standin_late while MOD is high from 46 us. VRECT rises to 3.0 V with 1 us
* from 1 us, spikes to 3.6 V from 20 us to 21 us, before MOD, and falls by
* 0.55 V while MOD is high. VBR is 0.1 V above VRECT. Every figure of the
* deck can then be worked out by hand.
.param standin_up=3u standin_early=45m standin_late=-30m
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
RMODL MOD VSS 1meg
BRAIL VDD VSS v = (time > standin_up ? 1.2 * (1 - exp(-(time - standin_up) / 2u)) : 0)
+ + (v(MOD) > 0.6 && time < 40u ? standin_early : 0)
+ + (v(MOD) > 0.6 && time > 46u ? standin_late : 0)
BPAD  VBYP VSS v = (time > 1u ? 3.0 * (1 - exp(-(time - 1u) / 1u)) : 0)
+ + (time > 20u && time < 21u ? 0.6 : 0) - (v(MOD) > 0.6 ? 0.55 : 0)
BVBR  VBR VSS v = v(VBYP) + 0.1
RATB  ATB VSS 1meg
.ends tagfront
