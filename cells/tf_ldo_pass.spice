* ----------------------------------------------------------------------------
* tf_ldo_pass.spice    regulator pass device and compensation
* ----------------------------------------------------------------------------
.subckt tf_ldo_pass VRECT GATE CMP VDD BGOKH VSS

* pass device
XMP    VDD  GATE  VRECT VRECT sg13_hv_pmos w=120u l=0.5u ng=12 $ 220 uA at 0.35 V dropout, ss, -20 C

* compensation
XCC    VDD  CZ    cap_cmim w=58u l=58u                         $ 5 pF, 0.4 V/us start-up slew from the 2 uA tail
XRZ    CZ   CMP   VSS rppd w=0.5u l=19.375u b=1 ps=0.7u        $ about 20 kohm zero, drawn folded, 40 um long with the bend

* gate tracking
* The series resistor damps the inner loop through the Miller cap and the pass
* device, which would otherwise ring near 2.5 MHz at full load.
XCT    GATE CT    cap_cmim w=50u l=50u                         $ 3.8 pF, tracking above 95 percent
XRT    CT   VRECT VSS rppd w=0.5u l=18.83u b=15 ps=0.7u         $ about 170 kohm, drawn folded, 320 um long with the bends

* bleeder
XRB    VDD  VSS   VSS rppd w=0.5u l=16.955u b=15 ps=0.7u        $ 8 uA at 1.2 V keeps the pass device conducting, drawn folded, 290 um long with the bends

* dropout clamp
* Holds GATE within one threshold of the rail while VRECT sags below regulation
* and the amplifier pulls GATE down. The pass device is then only just on when
* VRECT returns, and the rail does not overshoot before the loop takes over.
XMK    GATE GATE  VDD   VRECT sg13_hv_pmos w=160u l=0.5u ng=16   $ off by 0.3 V or more in regulation, wide to hold GATE up in a gap

* hold off until the bandgap is ready
XMH    GATE BGOKH VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1    $ overpowers the 2 uA pull-down of the amplifier
.ends tf_ldo_pass
