* ----------------------------------------------------------------------------
* tf_bandgap.spice    bandgap reference and bias currents
* ----------------------------------------------------------------------------
.subckt tf_bandgap VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF VSS
XLOOP VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF AMP AMP VSS tf_bandgap_loop
.ends tf_bandgap

* The loop is a cell of its own so that a testbench can open it between the
* amplifier output (AMP) and the second-stage gate (DRIVE).
.subckt tf_bandgap_loop VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF AMP DRIVE VSS

* ============================================================================
* gate line, output branch and bias outputs
* ============================================================================
* Every PMOS on the gate line is one W=1/L=4 unit at about 0.27 uA. The long
* channel keeps the core current steady through the VRECT sawtooth.
XMD1    VCORE GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; 8 units carry the 2.2 uA core
XMD2    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD3    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD4    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD5    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD6    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD7    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD8    VCORE GATE   VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMG     GATE  GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; gate-line diode
XCG     GATE  VRECT cap_cmim w=14u l=14u                          ; 0.3 pF, GATE follows fast VRECT ramps

* bias outputs
XMIBEA1  IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; 4 units, 1.00 uA
XMIBEA2  IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBEA3  IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBEA4  IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF1 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; 4 units, 1.00 uA
XMIBBUF2 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF3 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF4 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBPOR1 IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; 2 units, 0.50 uA
XMIBPOR2 IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBRB1  IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; 2 units, 0.50 uA
XMIBRB2  IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1

* ============================================================================
* core
* ============================================================================
* Every resistor is one rppd unit, W=0.5/L=425 (about 218 kohm). It is drawn
* as four stripes with three bends (b=3, ps=0.7u), and l is the stripe length
* that the model adds back up to 425 um with the bends, as the layout reports it.
* VCORE = (1 + RX/RY) VBE_A + G dVBE with G near 4.7, so group A carries a
* weight of 5.9 and group B 4.7.
XRX     VCORE TOP   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; one unit, sets VCORE with R3
XRY1    TOP   ry1   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; 6 units, VBE lift 1 + RX/RY
XRY2    ry1   ry2   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XRY3    ry2   ry3   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XRY4    ry3   ry4   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XRY5    ry4   ry5   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XRY6    ry5   VSS   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u

* current ratio 32 from equal interleaved units, R2 / R1 = 16 / (1/2)
XR1_1   TOP   QA    VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; 2 units in parallel, 1.6 uA
XR1_2   TOP   QA    VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_1   TOP   r2_1  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; 16 units, 50 nA
XR2_2   r2_1   r2_2   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_3   r2_2   r2_3   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_4   r2_3   r2_4   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_5   r2_4   r2_5   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_6   r2_5   r2_6   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_7   r2_6   r2_7   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_8   r2_7   r2_8   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_9   r2_8   r2_9   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_10  r2_9   r2_10  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_11  r2_10  r2_11  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_12  r2_11  r2_12  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_13  r2_12  r2_13  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_14  r2_13  r2_14  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_15  r2_14  r2_15  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR2_16  r2_15 QX    VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_1   VPTAT r3_1  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; 11 units, carries dVBE
XR3_2   r3_1   r3_2   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_3   r3_2   r3_3   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_4   r3_3   r3_4   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_5   r3_4   r3_5   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_6   r3_5   r3_6   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_7   r3_6   r3_7   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_8   r3_7   r3_8   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_9   r3_8   r3_9   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_10  r3_9   r3_10  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
XR3_11  r3_10 VSS   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u
* XCF2 makes the R2 divider flat against the QX capacitance (pair gate and
* group B). A larger value leaves a slow tail, a smaller one rings.
XCF2    TOP   QX    cap_cmim w=17u l=17u                          ; 0.43 pF, no slow tail

* diode group A
* Self-heating is off (selft=0) because the diodes run below 0.1 uA each and
* the thermal network stalls the operating point at zero current and in the cold.
XQA1    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0                ; 24 separate units, weight 5.9
XQA2    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA3    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA4    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA5    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA6    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA7    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA8    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA9    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA10   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA11   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA12   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA13   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA14   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA15   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA16   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA17   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA18   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA19   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA20   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA21   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA22   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA23   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0
XQA24   QA    QA    VSS   VSS npn13G2 Nx=1 selft=0

* diode group B, emitters on R3 so VPTAT = dVBE
XQB1    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0                ; 48 separate units, area ratio 2
XQB2    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB3    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB4    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB5    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB6    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB7    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB8    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB9    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB10   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB11   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB12   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB13   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB14   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB15   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB16   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB17   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB18   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB19   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB20   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB21   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB22   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB23   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB24   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB25   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB26   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB27   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB28   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB29   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB30   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB31   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB32   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB33   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB34   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB35   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB36   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB37   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB38   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB39   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB40   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB41   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB42   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB43   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB44   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB45   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB46   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB47   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0
XQB48   QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0

* ============================================================================
* amplifier
* ============================================================================
XMT1    TAIL  GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1       ; tail, two units
XMT2    TAIL  GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMA     DA    QA    TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10    ; 200 um2 for 0.45 mV pair sigma
XMX     AMP   QX    TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10
XMLA    DA    DA    VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1      ; long, gm well below the pair
XMLX    AMP   DA    VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1

* second stage into the gate-line diode
XMS     GATE  DRIVE VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1      ; copy of the load
XCC     AMP   CZ    cap_cmim w=32u l=32u                          ; 1.5 pF dominant pole
XRZ     CZ    VSS   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                        ; 218 kohm zero
* XCFF feeds the slope of VCORE into the load diode, so a fast rise of VCORE
* pulls AMP down through the mirror. It damps the hand-over from the kick.
XCFF    VCORE DA    cap_cmim w=12u l=12u                           ; 0.2 pF

* ============================================================================
* start-up
* ============================================================================
* While no gate-line current flows, SENSEB is low and START is high. XRKU
* pulls AMP into the replica XMC1, so XMS starts near its final current, and
* XMGI pulls GATE through XMG and XMGP to the matching level. XMSH holds QX
* at QA, so the slow R2 node starts where it ends. START falls once two
* copies of the gate-line current beat 1/48 of the kick current and VCORE
* has passed one NMOS threshold, and then no start-up current flows.

* start flag
* SENSEB drives one small inverter only, and the long NMOS of XMIN puts its
* trip point above half of VRECT, so gate coupling on a fast ramp cannot
* end the start.
XMIP    START SENSEB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIN    START SENSEB VSS  VSS   sg13_hv_nmos w=1u l=20u ng=1     ; weak, trip point above VRECT/2
XCST    START VRECT cap_cmim w=8u l=8u                           ; 0.1 pF, START follows fast ramps
XCSB    SENSEB VSS  cap_cmim w=6u l=6u                           ; 50 fF, SENSEB starts low
XMJP    STOPB START VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMJN    STOPB START VSS  VSS   sg13_hv_nmos w=1u l=1u ng=1

* kick currents
* Each kick current is set by one rppd unit, less a copy of the XMFP current,
* which grows faster with VRECT, so the kick changes by less than 2:1 from
* 1.6 to 3.5 V instead of 4:1.
XMKU1   ku    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; switch, two units
XMKU2   ku    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XRKU    ku    AMP   VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                       ; about 2 to 5 uA
XMKT1   kt    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; switch, two units
XMKT2   kt    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XRKT    kt    TREF  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                       ; copy of the AMP kick
XMTD    TREF  TREF  VSS   VSS   sg13_hv_nmos w=16u l=2u ng=1     ; mirror input, W/L 8
XMFP1   fp1   STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; 3 units in series
XMFP2   fp2   STOPB fp1   VRECT sg13_hv_pmos w=1u l=4u ng=1
XMFP3   FD    STOPB fp2   VRECT sg13_hv_pmos w=1u l=4u ng=1
XMFD    FD    FD    VSS   VSS   sg13_hv_nmos w=4u l=2u ng=1
XMFS1   TREF  FD    VSS   VSS   sg13_hv_nmos w=4u l=2u ng=1      ; same as XMFD
XMFS2   AMP   FD    VSS   VSS   sg13_hv_nmos w=4u l=2u ng=1      ; same as XMFD

* precharge of AMP and GATE
XMC1    AMP   AMP   CLAMP VSS   sg13_hv_nmos w=11u l=2u ng=1     ; XMS lands near its final current
XMEN    CLAMP START VSS   VSS   sg13_hv_nmos w=4u l=1u ng=1
XMGI    GATE  TREF  GI    VSS   sg13_hv_nmos w=5.5u l=2u ng=1    ; about 1/3 of the kick current
XMGE    GI    START VSS   VSS   sg13_hv_nmos w=2u l=1u ng=1
XMSH    QA    START QX    VSS   sg13_hv_nmos w=1u l=1u ng=1      ; holds QX at QA
* XMGP is switched at its sources, because an NMOS switch at GATE would sit
* above its own threshold at 3.5 V.
XMGW1   GS    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; switch, two units
XMGW2   GS    STOPB VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP1   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1      ; 8 units beside XMG
XMGP2   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP3   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP4   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP5   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP6   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP7   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1
XMGP8   GATE  GATE  GS    VRECT sg13_hv_pmos w=1u l=4u ng=1

* current comparison
XMSD    SENSEB TREF VSS   VSS   sg13_hv_nmos w=0.5u l=3u ng=1    ; 1/48 of the kick current
XMSC1   SENSEB GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; two gate-line units
XMSC2   SENSEB GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1

* re-arm while VCORE is low
* A core caught in a low-current state still feeds XMRP, so VREFB rises and
* XMRA pulls SENSEB back down, which restarts the kick.
XMRP1   rp1   GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1      ; 2 units in series, about 0.13 uA
XMRP2   VREFB GATE  rp1   VRECT sg13_hv_pmos w=1u l=4u ng=1
XMRV    VREFB VCORE VSS   VSS   sg13_hv_nmos w=1u l=4u ng=1      ; trips near one threshold on VCORE
XMRA    SENSEB VREFB VSS  VSS   sg13_hv_nmos w=1u l=1u ng=1

* ============================================================================
* output filter
* ============================================================================
* The filter sits outside the loop and takes the VRECT sawtooth at 423.75 kHz
* off VREF, which the loop no longer corrects there.
XRF     VCORE VREF  VSS rppd w=0.5u l=105.315u b=3 ps=0.7u                       ; one unit
XCFO    VREF  VSS   cap_cmim w=32u l=32u                         ; 1.5 pF, 0.33 us with XRF

.ends tf_bandgap_loop
