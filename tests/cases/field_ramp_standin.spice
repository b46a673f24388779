* ----------------------------------------------------------------------------
* field_ramp_standin.spice    known-answer stand-in for the ramp deck
* ----------------------------------------------------------------------------
* A 10 kohm antenna load, and a rail that follows the antenna amplitude
* through two first-order lags of 0.1 us and 0.5 us. The rail is
* standin_rail while the lagged amplitude is above 0.3 V and falls by 1 V per
* V below it. From standin_cut on, the rail is held 0.5 V lower.
.param standin_rail=1.2 standin_cut=1
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
RANT  LA LB 10k
RLA   LA VSS 10meg
RLB   LB VSS 10meg
BMEAN VSS MEAN i = (pi / 2 * abs(v(LA) - v(LB)) - v(MEAN)) / 100k
CMEAN MEAN VSS 1p
BAMP  VSS AMP i = (v(MEAN) - v(AMP)) / 500k
CAMP  AMP VSS 1p
BRAIL VDD VSS v = {standin_rail} - max(0.3 - v(AMP), 0) - (time > {standin_cut} ? 0.5 : 0)
VPAD  VBYP VSS 1.8
VVBR  VBR VSS 2.5
RATB  ATB VSS 1meg
.ends tagfront
