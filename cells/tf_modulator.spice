* ----------------------------------------------------------------------------
* tf_modulator.spice    load modulator switches
* ----------------------------------------------------------------------------
.subckt tf_modulator LA LB MODH VSS

* switch legs
* The series resistors set the depth and keep the switch drop small.
XRA LA  DA   VSS     rppd w=4u l=9u                  ; about 600 ohm with its heads
XMA DA  MODH VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4  ; 50 ohm on, small beside XRA
XRB LB  DB   VSS     rppd w=4u l=9u                  ; mirror of XRA
XMB DB  MODH VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4  ; mirror of XMA
.ends tf_modulator
