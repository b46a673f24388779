* ----------------------------------------------------------------------------
* tf_modulator.spice    load modulator switches
* ----------------------------------------------------------------------------
.subckt tf_modulator LA LB MODH VSS

* switch legs
* The series resistors set the depth and keep the switch drop small.
XRA LA  DA   VSS     rppd w=2u l=8u                  ; about 1 kohm with its heads
XMA DA  MODH VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2  ; 100 ohm on, small beside XRA
XRB LB  DB   VSS     rppd w=2u l=8u                  ; mirror of XRA
XMB DB  MODH VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2  ; mirror of XMA
.ends tf_modulator
