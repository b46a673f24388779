* ----------------------------------------------------------------------------
* limiter_standin_dead.spice    limiter that never conducts
* ----------------------------------------------------------------------------
.subckt tf_limiter VBR VLIM MODH VSS
RLIM VBR VSS 1g
RTAP VLIM VSS 1meg
.ends tf_limiter
