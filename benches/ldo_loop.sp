* ldo_loop.sp    regulator loop gain, broken at the feedback input
.param vdd=2.0 iload=0

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_ldo_ea.spice
.include ../cells/tf_ldo_pass.spice
.include ../cells/tf_storage.spice

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VSUP   SUP   0      {vdd}
RSUP   SUP   VRECT  10
VREF   VREF  0      1.2
IBEA   VREG  IBEA   1u
VRDY   BGOKH 0      {vdd}

* ----------------------------------------------------------------------------
* regulator and load
* ----------------------------------------------------------------------------
XEA    VREG  VREF FB IBEA CMP GATE 0 tf_ldo_ea
XPASS  VREG  GATE CMP VDD BGOKH 0 tf_ldo_pass
XSTORE VRECT VREG VDD 0 tf_storage
ILOAD  VDD   0      {iload}

* loop break, closed for the operating point and open above 1 mHz
LBRK   VDD   FB     1T
CINJ   FB    INJ    1T
VINJ   INJ   0      dc 0 ac 1

.option method=gear reltol=1e-4
.save v(vdd) v(fb) v(gate)

.control
op
let rail = v(vdd)
let gate = v(gate)
echo "rail_v = $&rail"
echo "gate_v = $&gate"
ac dec 40 1 100meg
let loop = -v(vdd)/v(fb)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fu_hz when mag=0
meas ac ph_fu find phase when mag=0
meas ac a0_db find mag at=10
let pm = 180 + ph_fu
echo "pm_deg = $&pm"
echo "ugf_hz = $&fu_hz"
echo "gain_db = $&a0_db"

* largest loop gain from four times the crossover up, where a resonance
* would show as a second crossing
let f_above = 4 * fu_hz
meas ac hf_peak max mag from=$&f_above to=100meg
echo "hf_peak_db = $&hf_peak"
.endc
.end
