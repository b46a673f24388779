* ----------------------------------------------------------------------------
* field_standin.spice    known-answer stand-in for the field bench
* ----------------------------------------------------------------------------
* A 10 kohm antenna load, a rail that follows the slow ramp and then a
* 2 us exponential, a 200 ohm modulator, and 115 uV across the switch strap
* for 50 uA. The modulator is eased in over about 20 ns so that the coil
* gives no kick. Every figure of the bench can then be worked out by hand.
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
RMODF MOD MODF 1k
CMODF MODF VSS 20p
BMOD  LA LB i = v(LA, LB) / 200 * max(0, min(1, (v(MODF) - 0.3) / 0.6))
BRAIL VDD VSS v = {ramp} * 1.2 * min(1, (time < 20u ? 0.33 : 0.33 + 0.67 * min(time - 20u, 40u) / 40u) / 0.5)
+ + (1 - {ramp}) * ((time > 1u ? 1.2 * (1 - exp(-(time - 1u) / 2u)) : 0)
+ + 1m * sin(2 * pi * 13.56e6 * time) - 30m * (v(MOD) > 0.6 ? 1 : 0))
VVBR  VBR VSS 3.0
VPAD  VBYP VSS 2.5
RATB  ATB VSS 1meg
XRB   VBYP tf_rblock_probe
.ends tagfront

.subckt tf_rblock_probe VBYP
VSTRAP SWD VBYP 115u
.ends tf_rblock_probe
