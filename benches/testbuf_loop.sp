* testbuf_loop.sp    test bus buffer loop gain, broken at its output
.param vdd=2.5 cbus=50p vin=1.2

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_testbuf.spice

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VSUP   SUP   0      {vdd}
RSUP   SUP   VRECT  10
IBIAS  VRECT IBBUF  1u
VTH    TESTH 0      {vdd}
VTB    TESTB 0      0

* ----------------------------------------------------------------------------
* buffer and bus load
* ----------------------------------------------------------------------------
XBUF   IN ATB TESTH TESTB IBBUF VRECT 0 tf_testbuf
CBUS   ATB   0      {cbus}

* ----------------------------------------------------------------------------
* loop break at the output
* ----------------------------------------------------------------------------
* The feedback is tapped inside the cell, so the loop is opened by current
* injection at ATB, taken twice. In the second run IN follows the AC part of
* ATB, the amplifier sees no differential signal and the response is the open
* loop output impedance alone. The loop gain is the ratio of the two less one.
IINJ   0     ATB    dc 0 ac 1
CHP    ATB   HP     1
LHP    HP    0      1G
EFOL   IN    REF    HP 0 0
VIN    REF   0      {vin}

.option method=gear reltol=1e-4
.save v(atb)

.control
op
let out = v(atb)
echo "atb_v = $&out"
ac dec 40 1 100meg
let closed = v(atb)
alter efol gain = 1
ac dec 40 1 100meg
let open = v(atb)
let loop = open / ac1.closed - 1
let mag = db(loop)
let phase = cph(loop) * 180 / pi
meas ac fu_hz when mag=0
meas ac ph_fu find phase when mag=0
meas ac a0_db find mag at=10
let pm = 180 + ph_fu
echo "pm_deg = $&pm"
echo "ugf_hz = $&fu_hz"
echo "gain_db = $&a0_db"
.endc
.end
