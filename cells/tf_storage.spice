* ----------------------------------------------------------------------------
* tf_storage.spice    storage capacitors and the regulator supply filter
* ----------------------------------------------------------------------------
.subckt tf_storage VRECT VREG VDD VSS

* C_store, 8 x 100 pF
* Eight units of 258 um so that a drawn array stays square and each unit stays a plain MIM.
XCS1 VRECT VSS cap_cmim w=258u l=258u
XCS2 VRECT VSS cap_cmim w=258u l=258u
XCS3 VRECT VSS cap_cmim w=258u l=258u
XCS4 VRECT VSS cap_cmim w=258u l=258u
XCS5 VRECT VSS cap_cmim w=258u l=258u
XCS6 VRECT VSS cap_cmim w=258u l=258u
XCS7 VRECT VSS cap_cmim w=258u l=258u
XCS8 VRECT VSS cap_cmim w=258u l=258u

* regulator supply filter, 3 x 100 pF behind 0.3 kohm
* In a strong field VRECT still swings by about 0.5 V in every subcarrier
* period and carries 0.2 V of ripple at twice the carrier. The regulator
* sits on VREG behind a 90 ns low-pass, whose drop of about 65 mV at full
* load still leaves the pass device its dropout at 1.6 V on the pad.
XRF  VRECT VREG VSS rppd w=10u l=11.5u               ; 305 ohm, 333 ohm at wcs
XCF1 VREG  VSS cap_cmim w=258u l=258u
XCF2 VREG  VSS cap_cmim w=258u l=258u
XCF3 VREG  VSS cap_cmim w=258u l=258u

* C_rail, 150 pF
* The second unit keeps the rail peak after a gap that ends in dropout under
* 1.26 V at ss_cold with the filter's lag in the supply.
XCR1 VDD VSS cap_cmim w=258u l=258u
XCR2 VDD VSS cap_cmim w=182u l=182u                  ; 50 pF
.ends tf_storage
