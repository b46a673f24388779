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
* output branch and bias mirrors
* ============================================================================
* Every PMOS on the gate line is one W=1/L=1 unit at 0.25 uA. Small units keep
* the gate-line pole well above the loop crossover.
XMD1  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; 9 units carry the 2.3 uA core
XMD2  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD3  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD4  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD5  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD6  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD7  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD8  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMD9  VREF  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMG   GATE  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; gate-line diode, one unit

* bias outputs
XMIBEA1 IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; 4 units, 1.00 uA
XMIBEA2 IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBEA3 IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBEA4 IBEA  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBBUF1 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; 4 units, 1.00 uA
XMIBBUF2 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBBUF3 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBBUF4 IBBUF GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBPOR1 IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; 2 units, 0.50 uA
XMIBPOR2 IBPOR GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMIBRB1 IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1   ; 2 units, 0.50 uA
XMIBRB2 IBRB  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1

* ============================================================================
* core
* ============================================================================
* scaling divider
* RX/RY sets a VBE gain of 1 + 5/33, which moves the zero-TC point of the
* core from about 1.05 V up to 1.20 V.
XRX_1   VREF     rx_1     VSS rppd w=1u l=150u   ; 5 units
XRX_2   rx_1     rx_2     VSS rppd w=1u l=150u
XRX_3   rx_2     rx_3     VSS rppd w=1u l=150u
XRX_4   rx_3     rx_4     VSS rppd w=1u l=150u
XRX_5   rx_4     TOP      VSS rppd w=1u l=150u
XRY_1   TOP      ry_1     VSS rppd w=1u l=150u   ; 33 units
XRY_2   ry_1     ry_2     VSS rppd w=1u l=150u
XRY_3   ry_2     ry_3     VSS rppd w=1u l=150u
XRY_4   ry_3     ry_4     VSS rppd w=1u l=150u
XRY_5   ry_4     ry_5     VSS rppd w=1u l=150u
XRY_6   ry_5     ry_6     VSS rppd w=1u l=150u
XRY_7   ry_6     ry_7     VSS rppd w=1u l=150u
XRY_8   ry_7     ry_8     VSS rppd w=1u l=150u
XRY_9   ry_8     ry_9     VSS rppd w=1u l=150u
XRY_10  ry_9     ry_10    VSS rppd w=1u l=150u
XRY_11  ry_10    ry_11    VSS rppd w=1u l=150u
XRY_12  ry_11    ry_12    VSS rppd w=1u l=150u
XRY_13  ry_12    ry_13    VSS rppd w=1u l=150u
XRY_14  ry_13    ry_14    VSS rppd w=1u l=150u
XRY_15  ry_14    ry_15    VSS rppd w=1u l=150u
XRY_16  ry_15    ry_16    VSS rppd w=1u l=150u
XRY_17  ry_16    ry_17    VSS rppd w=1u l=150u
XRY_18  ry_17    ry_18    VSS rppd w=1u l=150u
XRY_19  ry_18    ry_19    VSS rppd w=1u l=150u
XRY_20  ry_19    ry_20    VSS rppd w=1u l=150u
XRY_21  ry_20    ry_21    VSS rppd w=1u l=150u
XRY_22  ry_21    ry_22    VSS rppd w=1u l=150u
XRY_23  ry_22    ry_23    VSS rppd w=1u l=150u
XRY_24  ry_23    ry_24    VSS rppd w=1u l=150u
XRY_25  ry_24    ry_25    VSS rppd w=1u l=150u
XRY_26  ry_25    ry_26    VSS rppd w=1u l=150u
XRY_27  ry_26    ry_27    VSS rppd w=1u l=150u
XRY_28  ry_27    ry_28    VSS rppd w=1u l=150u
XRY_29  ry_28    ry_29    VSS rppd w=1u l=150u
XRY_30  ry_29    ry_30    VSS rppd w=1u l=150u
XRY_31  ry_30    ry_31    VSS rppd w=1u l=150u
XRY_32  ry_31    ry_32    VSS rppd w=1u l=150u
XRY_33  ry_32    VSS      VSS rppd w=1u l=150u

* branch resistors, R2/R1 = 10 sets the current ratio, R2/R3 = 1.5
XR1_1   TOP      r1_1     VSS rppd w=1u l=150u   ; 3 units, 1.4 uA
XR1_2   r1_1     r1_2     VSS rppd w=1u l=150u
XR1_3   r1_2     QA       VSS rppd w=1u l=150u
XR2_1   TOP      r2_1     VSS rppd w=1u l=150u   ; 30 units, 0.14 uA
XR2_2   r2_1     r2_2     VSS rppd w=1u l=150u
XR2_3   r2_2     r2_3     VSS rppd w=1u l=150u
XR2_4   r2_3     r2_4     VSS rppd w=1u l=150u
XR2_5   r2_4     r2_5     VSS rppd w=1u l=150u
XR2_6   r2_5     r2_6     VSS rppd w=1u l=150u
XR2_7   r2_6     r2_7     VSS rppd w=1u l=150u
XR2_8   r2_7     r2_8     VSS rppd w=1u l=150u
XR2_9   r2_8     r2_9     VSS rppd w=1u l=150u
XR2_10  r2_9     r2_10    VSS rppd w=1u l=150u
XR2_11  r2_10    r2_11    VSS rppd w=1u l=150u
XR2_12  r2_11    r2_12    VSS rppd w=1u l=150u
XR2_13  r2_12    r2_13    VSS rppd w=1u l=150u
XR2_14  r2_13    r2_14    VSS rppd w=1u l=150u
XR2_15  r2_14    r2_15    VSS rppd w=1u l=150u
XR2_16  r2_15    r2_16    VSS rppd w=1u l=150u
XR2_17  r2_16    r2_17    VSS rppd w=1u l=150u
XR2_18  r2_17    r2_18    VSS rppd w=1u l=150u
XR2_19  r2_18    r2_19    VSS rppd w=1u l=150u
XR2_20  r2_19    r2_20    VSS rppd w=1u l=150u
XR2_21  r2_20    r2_21    VSS rppd w=1u l=150u
XR2_22  r2_21    r2_22    VSS rppd w=1u l=150u
XR2_23  r2_22    r2_23    VSS rppd w=1u l=150u
XR2_24  r2_23    r2_24    VSS rppd w=1u l=150u
XR2_25  r2_24    r2_25    VSS rppd w=1u l=150u
XR2_26  r2_25    r2_26    VSS rppd w=1u l=150u
XR2_27  r2_26    r2_27    VSS rppd w=1u l=150u
XR2_28  r2_27    r2_28    VSS rppd w=1u l=150u
XR2_29  r2_28    r2_29    VSS rppd w=1u l=150u
XR2_30  r2_29    QX       VSS rppd w=1u l=150u
XR3_1   VPTAT    r3_1     VSS rppd w=1u l=150u   ; 20 units, carries dVBE
XR3_2   r3_1     r3_2     VSS rppd w=1u l=150u
XR3_3   r3_2     r3_3     VSS rppd w=1u l=150u
XR3_4   r3_3     r3_4     VSS rppd w=1u l=150u
XR3_5   r3_4     r3_5     VSS rppd w=1u l=150u
XR3_6   r3_5     r3_6     VSS rppd w=1u l=150u
XR3_7   r3_6     r3_7     VSS rppd w=1u l=150u
XR3_8   r3_7     r3_8     VSS rppd w=1u l=150u
XR3_9   r3_8     r3_9     VSS rppd w=1u l=150u
XR3_10  r3_9     r3_10    VSS rppd w=1u l=150u
XR3_11  r3_10    r3_11    VSS rppd w=1u l=150u
XR3_12  r3_11    r3_12    VSS rppd w=1u l=150u
XR3_13  r3_12    r3_13    VSS rppd w=1u l=150u
XR3_14  r3_13    r3_14    VSS rppd w=1u l=150u
XR3_15  r3_14    r3_15    VSS rppd w=1u l=150u
XR3_16  r3_15    r3_16    VSS rppd w=1u l=150u
XR3_17  r3_16    r3_17    VSS rppd w=1u l=150u
XR3_18  r3_17    r3_18    VSS rppd w=1u l=150u
XR3_19  r3_18    r3_19    VSS rppd w=1u l=150u
XR3_20  r3_19    VSS      VSS rppd w=1u l=150u
XCF2  TOP   QX   cap_cmim w=22u l=22u   ; flattens the R2 divider against the group B capacitance

* diode group A
* Self-heating is off (selft=0) because the diodes run below 0.1 uA each and
* the thermal network stalls the operating point at zero current and in the cold.
XQA1   QA QA VSS   VSS npn13G2 Nx=1 selft=0   ; 24 separate units, weight 5.6
XQA2   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA3   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA4   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA5   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA6   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA7   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA8   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA9   QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA10  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA11  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA12  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA13  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA14  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA15  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA16  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA17  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA18  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA19  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA20  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA21  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA22  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA23  QA QA VSS   VSS npn13G2 Nx=1 selft=0
XQA24  QA QA VSS   VSS npn13G2 Nx=1 selft=0

* diode group B, emitters on R3 so VPTAT = dVBE
XQB1   QX QX VPTAT VSS npn13G2 Nx=1 selft=0   ; area ratio 8, weight 4.4
XQB2   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB3   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB4   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB5   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB6   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB7   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB8   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB9   QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB10  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB11  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB12  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB13  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB14  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB15  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB16  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB17  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB18  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB19  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB20  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB21  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB22  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB23  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB24  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB25  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB26  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB27  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB28  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB29  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB30  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB31  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB32  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB33  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB34  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB35  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB36  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB37  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB38  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB39  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB40  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB41  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB42  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB43  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB44  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB45  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB46  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB47  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB48  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB49  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB50  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB51  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB52  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB53  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB54  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB55  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB56  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB57  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB58  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB59  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB60  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB61  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB62  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB63  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB64  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB65  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB66  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB67  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB68  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB69  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB70  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB71  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB72  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB73  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB74  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB75  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB76  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB77  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB78  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB79  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB80  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB81  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB82  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB83  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB84  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB85  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB86  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB87  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB88  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB89  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB90  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB91  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB92  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB93  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB94  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB95  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB96  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB97  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB98  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB99  QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB100 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB101 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB102 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB103 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB104 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB105 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB106 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB107 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB108 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB109 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB110 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB111 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB112 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB113 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB114 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB115 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB116 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB117 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB118 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB119 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB120 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB121 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB122 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB123 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB124 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB125 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB126 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB127 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB128 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB129 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB130 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB131 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB132 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB133 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB134 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB135 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB136 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB137 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB138 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB139 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB140 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB141 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB142 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB143 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB144 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB145 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB146 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB147 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB148 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB149 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB150 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB151 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB152 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB153 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB154 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB155 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB156 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB157 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB158 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB159 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB160 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB161 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB162 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB163 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB164 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB165 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB166 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB167 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB168 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB169 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB170 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB171 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB172 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB173 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB174 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB175 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB176 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB177 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB178 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB179 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB180 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB181 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB182 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB183 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB184 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB185 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB186 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB187 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB188 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB189 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB190 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB191 QX QX VPTAT VSS npn13G2 Nx=1 selft=0
XQB192 QX QX VPTAT VSS npn13G2 Nx=1 selft=0

* ============================================================================
* error amplifier
* ============================================================================
XMT1  TAIL  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1     ; tail, two units
XMT2  TAIL  GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XMA   DA    QA   TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10   ; 200 um2 for 0.45 mV pair sigma
XMX   AMP   QX   TAIL  TAIL  sg13_hv_pmos w=100u l=2u ng=10
XMLA  DA    DA   VSS   VSS   sg13_hv_nmos w=6u l=20u ng=1     ; long load, gm well below the pair
XMLX  AMP   DA   VSS   VSS   sg13_hv_nmos w=6u l=20u ng=1

* second stage into the gate-line diode
XMS   GATE  DRIVE VSS   VSS   sg13_hv_nmos w=6u l=20u ng=1     ; copy of the load, no systematic offset
* XCFF feeds the slope of VREF into the load diode, so a fast rise of VREF
* pulls AMP down through the mirror. It damps the start-up and adds a lead
* near crossover.
XCFF  VREF  DA    cap_cmim w=24u l=24u   ; 0.9 pF
XCC   AMP   VSS  cap_cmim w=58u l=58u   ; 5 pF dominant pole

* ============================================================================
* start-up
* ============================================================================
* KICK drives the amplifier output up until either a copy of the core current
* or VREF pulls it down. Below about 0.3 V on TOP the diodes carry no current
* and the amplifier sees no input, so the loop cannot start by itself.
* KICK is clamped by copies of the follower and the second stage, so AMP is
* precharged to just below its final level instead of to VRECT. The clamp
* current comes from VCL, which holds near three NMOS thresholds, so the
* precharge does not grow with VRECT.

* kick supply
XMF   VCL   VREF VRECT VRECT sg13_hv_pmos w=0.5u l=50u ng=1   ; weak feed, gated off by VREF
XMV1   VCL    VCL    vcl_1  VSS sg13_hv_nmos w=1u l=1u ng=1   ; clamp near 1.5 V
XMV2   vcl_1  vcl_1  vcl_2  VSS sg13_hv_nmos w=1u l=1u ng=1
XMV3   vcl_2  vcl_2  VSS    VSS sg13_hv_nmos w=1u l=1u ng=1

* kick
XMPU  KICK  VREF VCL   VRECT sg13_hv_pmos w=1u l=20u ng=1   ; about 0.1 uA into the clamp
XMPD  KICK  VREF VSS   VSS   sg13_hv_nmos w=2u l=2u ng=1
XMK   SENSE GATE VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1      ; one unit
XMKD  SENSE SENSE VSS  VSS   sg13_hv_nmos w=1u l=4u ng=1
XMKP  KICK  SENSE VSS  VSS   sg13_hv_nmos w=0.5u l=4u ng=1      ; trips near half the nominal current
XMSA  VRECT KICK AMP   VSS   sg13_hv_nmos w=2u l=1u ng=1      ; precharges the 5 pF compensation
XMC2  KICK  KICK  CLAMP VSS  sg13_hv_nmos w=2u l=1u ng=1      ; copy of XMSA
XMC1  CLAMP CLAMP VSS   VSS  sg13_hv_nmos w=16u l=20u ng=1     ; XMS copy at 2.7x width, AMP lands below its final level

.ends tf_bandgap_loop
