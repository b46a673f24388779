* ldo_line.sp    rail error through the modulation sawtooth on VRECT
.param vdd=2.0 iload=200u

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_ldo_ea.spice
.include ../cells/tf_ldo_pass.spice
.include ../cells/tf_storage.spice

* ----------------------------------------------------------------------------
* sawtooth supply
* ----------------------------------------------------------------------------
* The trough sits at vdd, lowered where needed so that the peak stays within 3.5 V.
* The step from 0.32 V to 0.65 V is placed at a trough to avoid a jump.
.param period = 2.36u
.param tstart = 10u
.param tstep  = '10u + 8.5*2.36u'
.param tstop  = '10u + 17*2.36u'
.param trough = 'min(vdd, 2.85)'
BSAW   SUP   0      v = 'trough + (time < tstep ? 0.32 : 0.65) * abs(2*(max(time - tstart, 0)/period - floor(max(time - tstart, 0)/period)) - 1)'
RSUP   SUP   VRECT  10
VREF   VREF  0      1.2
IBEA   VRECT IBEA   1u
BRDY   BGOKH 0      v = 'v(vrect)'

* ----------------------------------------------------------------------------
* regulator and load
* ----------------------------------------------------------------------------
XEA    VRECT VREF VDD IBEA CMP GATE 0 tf_ldo_ea
XPASS  VRECT GATE CMP VDD BGOKH 0 tf_ldo_pass
XSTORE VRECT VDD 0 tf_storage
ILOAD  VDD   0      {iload}

.option method=gear reltol=1e-4
.save v(vdd) v(vrect) v(gate) v(cmp)

.control
tran 5n 50.2u
meas tran vdd_max max v(vdd)   from=10u to=50.2u
meas tran vdd_min min v(vdd)   from=10u to=50.2u
meas tran vr_max  max v(vrect) from=0   to=50.2u
meas tran vg_max  max v(gate)  from=0   to=50.2u
meas tran vc_max  max v(cmp)   from=0   to=50.2u
let err = 1000 * max(abs(vdd_max - 1.2), abs(vdd_min - 1.2))
let stress = max(vr_max, max(vg_max, vc_max))
echo "err_mv = $&err"
echo "stress_v = $&stress"
.endc
.end
