* ----------------------------------------------------------------------------
* tf_tank.spice    tuning capacitor and Q loading of the antenna
* ----------------------------------------------------------------------------
.subckt tf_tank LA LB VSS

* tuning
* 3.2 uH needs 43.0 pF at 13.56 MHz. The bridge, modulator and wiring bring
* about 3 pF, so the MIM carries 40.4 pF. The side was set by a transient
* sweep of the side at a fixed EMF, for the largest rectified voltage.
XCT1 LA LB cap_cmim w=116u l=116u                    ; 20.2 pF
XCT2 LA LB cap_cmim w=116u l=116u                    ; 20.2 pF, split for a square array

* Q loading
* 7 kohm in parallel with the 6 kohm rectifier load gives a working Q near 10.
XRQ LA LB VSS rppd w=2u l=52u                        ; 26 squares of about 260 ohm
.ends tf_tank
