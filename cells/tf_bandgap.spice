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
* channel keeps the VREF branch current steady through the VRECT sawtooth.
XMD1     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; 8 units carry the 2.2 uA core
XMD2     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD3     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD4     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD5     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD6     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD7     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMD8     VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMG     GATE  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; gate-line diode, one unit
XCG     GATE  VRECT cap_cmim w=20u l=20u                    ; 0.6 pF, GATE follows fast VRECT ramps

* bias outputs
XMIBEA1   IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; 4 units, 1.00 uA
XMIBEA2   IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBEA3   IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBEA4   IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF1  IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; 4 units, 1.00 uA
XMIBBUF2  IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF3  IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBBUF4  IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBPOR1  IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; 2 units, 0.50 uA
XMIBPOR2  IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMIBRB1   IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1   ; 2 units, 0.50 uA
XMIBRB2   IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1

* ============================================================================
* core
* ============================================================================
* VREF = (1 + RX/RY) VBE_A + G dVBE with G near 4.7, so group A carries a
* weight of 5.8 and group B 4.7. RX alone is trimmed by its length.
XRX     VREF  TOP   VSS rppd w=0.5u l=389u                   ; 0.92 unit, sets VREF
XRY_1   TOP   ry_1  VSS rppd w=0.5u l=425u                   ; 6 units, VBE lift 1 + RX/RY
XRY_2   ry_1  ry_2  VSS rppd w=0.5u l=425u
XRY_3   ry_2  ry_3  VSS rppd w=0.5u l=425u
XRY_4   ry_3  ry_4  VSS rppd w=0.5u l=425u
XRY_5   ry_4  ry_5  VSS rppd w=0.5u l=425u
XRY_6   ry_5  VSS   VSS rppd w=0.5u l=425u

* current ratio 32 from equal interleaved units, R2 / R1 = 16 / (1/2)
XR1_1   TOP   QA    VSS rppd w=0.5u l=425u                   ; 2 units in parallel, 1.6 uA
XR1_2   TOP   QA    VSS rppd w=0.5u l=425u
XR2_1   TOP   r2_1  VSS rppd w=0.5u l=425u                   ; 16 units, 50 nA
XR2_2   r2_1  r2_2  VSS rppd w=0.5u l=425u
XR2_3   r2_2  r2_3  VSS rppd w=0.5u l=425u
XR2_4   r2_3  r2_4  VSS rppd w=0.5u l=425u
XR2_5   r2_4  r2_5  VSS rppd w=0.5u l=425u
XR2_6   r2_5  r2_6  VSS rppd w=0.5u l=425u
XR2_7   r2_6  r2_7  VSS rppd w=0.5u l=425u
XR2_8   r2_7  r2_8  VSS rppd w=0.5u l=425u
XR2_9   r2_8  r2_9  VSS rppd w=0.5u l=425u
XR2_10  r2_9  r2_10 VSS rppd w=0.5u l=425u
XR2_11  r2_10 r2_11 VSS rppd w=0.5u l=425u
XR2_12  r2_11 r2_12 VSS rppd w=0.5u l=425u
XR2_13  r2_12 r2_13 VSS rppd w=0.5u l=425u
XR2_14  r2_13 r2_14 VSS rppd w=0.5u l=425u
XR2_15  r2_14 r2_15 VSS rppd w=0.5u l=425u
XR2_16  r2_15 QX    VSS rppd w=0.5u l=425u
XR3_1   VPTAT r3_1  VSS rppd w=0.5u l=442u                   ; 10 units, carries dVBE
XR3_2   r3_1  r3_2  VSS rppd w=0.5u l=442u
XR3_3   r3_2  r3_3  VSS rppd w=0.5u l=442u
XR3_4   r3_3  r3_4  VSS rppd w=0.5u l=442u
XR3_5   r3_4  r3_5  VSS rppd w=0.5u l=442u
XR3_6   r3_5  r3_6  VSS rppd w=0.5u l=442u
XR3_7   r3_6  r3_7  VSS rppd w=0.5u l=442u
XR3_8   r3_7  r3_8  VSS rppd w=0.5u l=442u
XR3_9   r3_8  r3_9  VSS rppd w=0.5u l=442u
XR3_10  r3_9  VSS   VSS rppd w=0.5u l=442u
* XCF2 makes the R2 divider flat against the QX capacitance (pair gate and
* group B). A smaller value overshoots on start-up, a larger one lags.
XCF2    TOP   QX    cap_cmim w=20u l=20u                    ; 0.6 pF

* diode group A, weight 5.8
* Self-heating is off (selft=0) because the diodes run below 0.1 uA each and
* the thermal network stalls the operating point at zero current and in the cold.
XQA1    QA    QA    VSS   VSS npn13G2 Nx=1 selft=0       ; 24 separate units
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

* diode group B, weight 4.7, emitters on R3 so VPTAT = dVBE
XQB1    QX    QX    VPTAT VSS npn13G2 Nx=1 selft=0       ; 48 separate units, area ratio 2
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
* error amplifier
* ============================================================================
XMT1    TAIL  GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1    ; tail, two units
XMT2    TAIL  GATE  VRECT VRECT sg13_hv_pmos w=1u l=4u ng=1
XMA     DA    QA    TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10 ; 200 um2 for 0.45 mV pair sigma
XMX     AMP   QX    TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10
XMLA    DA    DA    VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1  ; long, gm well below the pair
XMLX    AMP   DA    VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1

* second stage into the gate-line diode
XMS     GATE  DRIVE VSS   VSS   sg13_hv_nmos w=4u l=20u ng=1   ; copy of the load
XCC     AMP   CZ    cap_cmim w=46u l=46u                      ; 3.2 pF dominant pole
XRZ     CZ    VSS   VSS rppd w=0.5u l=200u                    ; 100 kohm zero
* XCFF feeds the slope of VREF into the load diode, so a fast rise of VREF
* pulls AMP down through the mirror and the start-up does not overshoot.
XCFF    VREF  DA    cap_cmim w=30u l=30u                      ; 1.35 pF

* ============================================================================
* start-up
* ============================================================================
* STB is set by XCST as VRECT rises and cleared once a copy of the gate-line
* current turns XMKP on. While STN is low the tail gets its own current and
* TOP is lifted to one clamp drop below its final level. The latch then
* turns its own pull-up off, so no current flows after start-up.

* latch
XCST    VRECT STB   cap_cmim w=10u l=10u                      ; sets STB at power-up
XMKU    STB   STN   VRECT VRECT sg13_hv_pmos w=0.5u l=150u ng=1 ; weak hold, below the XMKP trip
XMKP    STB   SENSE VSS   VSS   sg13_hv_nmos w=4u l=1u ng=1
XMNP    STN   STB   VRECT VRECT sg13_hv_pmos w=0.5u l=2u ng=1  ; low trip point
XMNN    STN   STB   VSS   VSS   sg13_hv_nmos w=1u l=1u ng=1

* gate-line current sense
XMK     SENSE GATE  VRECT VRECT sg13_hv_pmos w=0.5u l=8u ng=1  ; 1/4 unit
XMKD    SENSE SENSE VSS   VSS   sg13_hv_nmos w=1u l=4u ng=1

* tail current while the gate line is off
XMTB    TAIL  STN   VRECT VRECT sg13_hv_pmos w=0.5u l=2u ng=1

* clamped lift of TOP
XMKS    KICK  STN   VRECT VRECT sg13_hv_pmos w=0.5u l=20u ng=1
XMKO    KICK  STN   VSS   VSS   sg13_hv_nmos w=1u l=1u ng=1
XMC2    KICK  KICK  CLAMP VSS   sg13_hv_nmos w=1u l=1u ng=1
XMC1    CLAMP CLAMP VSS   VSS   sg13_hv_nmos w=48u l=5u ng=1   ; wide, low drop
XMFV    VRECT KICK  TOP   VSS   sg13_hv_nmos w=0.5u l=2u ng=1

.ends tf_bandgap_loop
