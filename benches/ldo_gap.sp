* ldo_gap.sp    rail peak when VRECT returns after a gap that ends in dropout
.param vrise = 0.6e6

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_ldo_ea.spice
.include ../cells/tf_ldo_pass.spice
.include ../cells/tf_storage.spice

* ----------------------------------------------------------------------------
* supply: sag from 2.2 V to 1.2 V over 40 us, hold, return at vrise
* ----------------------------------------------------------------------------
.param treturn = 60u
VSUP   SUP   0      pwl(0 2.2 10u 2.2 50u 1.2 {treturn} 1.2 {treturn + 1.0/vrise} 2.2 90u 2.2)
RSUP   SUP   VRECT  10
VREF   VREF  0      1.2
IBEA   VREG  IBEA   1u
BRDY   BGOKH 0      v = 'v(vrect)'

* ----------------------------------------------------------------------------
* regulator and load
* ----------------------------------------------------------------------------
XEA    VREG  VREF VDD IBEA CMP GATE 0 tf_ldo_ea
XPASS  VREG  GATE CMP VDD BGOKH 0 tf_ldo_pass
XSTORE VRECT VREG VDD 0 tf_storage
ILOAD  VDD   0      0

.option method=gear reltol=1e-4
.save v(vdd) v(vrect) v(gate) v(cmp)

* ----------------------------------------------------------------------------
* runs at no load and at 200 uA
* ----------------------------------------------------------------------------
.control
tran 5n 90u
meas tran peak_0  max v(vdd)   from=55u to=90u
meas tran vr_0    max v(vrect) from=0   to=90u
meas tran vg_0    max v(gate)  from=0   to=90u
meas tran vc_0    max v(cmp)   from=0   to=90u
meas tran low_0   min v(vdd)   from=55u to=60u
let top_0 = max(vr_0, max(vg_0, vc_0))
set peak_0 = $&peak_0
set top_0 = $&top_0

alter iload dc = 200u
tran 5n 90u
meas tran peak_200 max v(vdd)   from=55u to=90u
meas tran vr_200   max v(vrect) from=0   to=90u
meas tran vg_200   max v(gate)  from=0   to=90u
meas tran vc_200   max v(cmp)   from=0   to=90u
meas tran low_200  min v(vdd)   from=55u to=60u

let peak = max($peak_0, peak_200)
let stress = max($top_0, max(vr_200, max(vg_200, vc_200)))
echo "peak_0_v = $peak_0"
echo "peak_200_v = $&peak_200"
echo "peak_v = $&peak"
echo "stress_v = $&stress"
.endc
.end
