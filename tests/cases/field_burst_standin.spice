* ----------------------------------------------------------------------------
* field_burst_standin.spice    known-answer stand-in for the burst deck
* ----------------------------------------------------------------------------
* A 10 kohm antenna load. VRECT rises to 2.5 V with 2 us from 1 us, VREF to
* 1.2 V with 1 us from 3 us, BGOKH steps up at 9 us, and the rail rises with
* 2 us from 9 us, with 1 mV of carrier ripple, 30 mV less while MOD is high,
* 0.2 V less from the field gap at 55 us to standin_return and 50 mV more
* after it, decaying with 2 us. VBR is 0.1 V above VRECT, and 0.1 V plus
* standin_lead while MOD is high.
* A 200 ohm modulator and a fully on switch behind 10 kohm from VBR. The
* modulator is eased in over about 20 ns so that the coil gives no kick.
* Every figure of the bench can then be worked out by hand.
.param standin_return=66u standin_lead=0.8
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
RMODF MOD MODF 1k
CMODF MODF VSS 20p
BMOD  LA LB i = v(LA, LB) / 200 * max(0, min(1, (v(MODF) - 0.3) / 0.6))
BRAIL VDD VSS v = (time > 9u ? 1.2 * (1 - exp(-(time - 9u) / 2u)) : 0)
+ + 1m * sin(2 * pi * 13.56e6 * time) - 30m * (v(MOD) > 0.6 ? 1 : 0)
+ - (time > 55u && time < standin_return ? 0.2 : 0)
+ + (time > standin_return ? 50m * exp(-(time - standin_return) / 2u) : 0)
BVBR  VBR VSS v = v(VBYP) + 0.1 + (v(MOD) > 0.6 ? standin_lead : 0)
BPAD  VBYP VSS v = (time > 1u ? 2.5 * (1 - exp(-(time - 1u) / 2u)) : 0)
BREF  VREF VSS v = (time > 3u ? 1.2 * (1 - exp(-(time - 3u) / 1u)) : 0)
BOK   BGOKH VSS v = (time > 9u ? v(VBYP) : 0)
RATB  ATB VSS 1meg
XRB   VBR VBYP tf_rblock_probe
.ends tagfront

* 0.9 V across 10 kohm and a 100 um switch of about 94 ohm, 89.2 uA in each
* of the two parts. The n-well sits on VBYP, as in tf_rblock, so no junction
* conducts either way.
.subckt tf_rblock_probe VBR VBYP
RSW  VBR SWS 10k
XSW  VBYP 0 SWS VBYP sg13_hv_pmos w=100u l=0.5u
RSWS VBR SWSS 10k
XSWS VBYP 0 SWSS VBYP sg13_hv_pmos w=100u l=0.5u
.ends tf_rblock_probe
