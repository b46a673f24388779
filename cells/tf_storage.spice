* ----------------------------------------------------------------------------
* tf_storage.spice    storage capacitors on VRECT and the rail
* ----------------------------------------------------------------------------
.subckt tf_storage VRECT VDD VSS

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

* C_rail, 100 pF
XCR1 VDD VSS cap_cmim w=258u l=258u
.ends tf_storage
