* ----------------------------------------------------------------------------
* limiter_standin.spice    exponential limiter with known onset
* ----------------------------------------------------------------------------
* 1 uA at 2.1 V and a decade for every 230 mV, so 0.368 uA at 2.0 V and
* 10 mA at 3.021 V.
.subckt tf_limiter VBR VLIM MODH VSS
BLIM VBR VSS i = 1u * exp((v(VBR) - 2.1) / 0.1)
RLIM VLIM VSS 1meg
.ends tf_limiter
