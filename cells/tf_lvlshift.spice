* ----------------------------------------------------------------------------
* tf_lvlshift.spice    rail to VRECT level shifter with ready hold
* ----------------------------------------------------------------------------
.subckt tf_lvlshift A B VDD RDYH VRECT OUT OUTB VSS

* input NOR on the rail
XNP1 NORM A    VDD  VDD  sg13_lv_pmos w=1u l=0.13u   ; series pair, twice the unit
XNP2 INB  B    NORM VDD  sg13_lv_pmos w=1u l=0.13u
XNN1 INB  A    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ; unit pull-down
XNN2 INB  B    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XIP  IN   INB  VDD  VDD  sg13_lv_pmos w=1u l=0.13u   ; true input
XIN  IN   INB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* ready hold
* While RDYH is low, HOLD pulls LOWSIDE down and the series device cuts the
* other leg, so the outputs rest in the off state whatever the rail does.
XHP  HOLD RDYH VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u ; inverter on VRECT, no load but gates
XHN  HOLD RDYH VSS   VSS   sg13_hv_nmos w=0.5u l=0.6u
XRQ  LEGB RDYH VSS   VSS   sg13_hv_nmos w=4u l=0.6u   ; series with XDB, sized like it

* cross-coupled core
* The pull-downs are ten times the pull-ups so the 1.14 V rail wins against
* a 3.5 V VRECT at ss_cold.
XDA  LOWSIDE INB  VSS   VSS   sg13_hv_nmos w=4u l=0.6u  ; gate from the rail, drain sees VRECT
XDH  LOWSIDE HOLD VSS   VSS   sg13_hv_nmos w=4u l=0.6u  ; hold leg
XDB  HIGHSIDE IN  LEGB  VSS   sg13_hv_nmos w=4u l=0.6u
XPA  LOWSIDE HIGHSIDE VRECT VRECT sg13_hv_pmos w=0.5u l=1u ; weak latch
XPB  HIGHSIDE LOWSIDE VRECT VRECT sg13_hv_pmos w=0.5u l=1u

* output inverters
* OUT rises slowly and falls fast, and OUTB the reverse, so a transmission
* gate driven by OUT and OUTB opens before the next one closes.
XOP  OUT  HIGHSIDE VRECT VRECT sg13_hv_pmos w=0.5u l=2u  ; slow turn-on edge, about 50 ns into 0.3 pF
XON  OUT  HIGHSIDE VSS   VSS   sg13_hv_nmos w=4u l=0.6u  ; fast turn-off edge
XBP  OUTB LOWSIDE  VRECT VRECT sg13_hv_pmos w=8u l=0.5u  ; fast turn-off edge
XBN  OUTB LOWSIDE  VSS   VSS   sg13_hv_nmos w=0.5u l=4u  ; slow turn-on edge
XCB  OUTB VRECT cap_cmim w=6u l=6u                ; 54 fF, OUTB follows VRECT up while the latch is still unpowered
.ends tf_lvlshift
