ldo_start: regulator start-up from the bandgap-ready edge
* ----------------------------------------------------------------------------
* ldo_start.sp    regulator start-up from the bandgap-ready edge
* ----------------------------------------------------------------------------
.param vdd=2.0

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_ldo_ea.spice
.include ../cells/tf_ldo_pass.spice
.include ../cells/tf_storage.spice

* ----------------------------------------------------------------------------
* supply, reference and ready flag
* ----------------------------------------------------------------------------
* VREF ramps up in 4 us and BGOKH rises 1 us after it has settled, as the
* ready flag may at the latest. VRECT is already up, so the time counts the
* regulator alone.
VSUP   SUP   0      {vdd}
RSUP   SUP   VRECT  10
VREFS  REFS  0      pwl(0 0 4u 1.2)
RREF   REFS  VREF   1k
IBEA   VREG  IBEA   1u
VRDY   RDY   0      pwl(0 0 5u 0 5.1u {vdd})
RRDY   RDY   BGOKH  1k

* ----------------------------------------------------------------------------
* regulator and load
* ----------------------------------------------------------------------------
XEA    VREG  VREF VDD IBEA CMP GATE 0 tf_ldo_ea
XPASS  VREG  GATE CMP VDD BGOKH 0 tf_ldo_pass
XSTORE VRECT VREG VDD 0 tf_storage
RLOAD  VDD   0      6k

.option method=gear reltol=1e-4
.save v(vdd) v(vrect) v(gate) v(cmp)

* ----------------------------------------------------------------------------
* time to 2 % from the BGOKH edge
* ----------------------------------------------------------------------------
* The rail must end the run inside the band, so a rail that never settles
* prints no time.
.control
tran 5n 30u
let dev = abs(v(vdd) - 1.2)
let band = 0.024
meas tran t_in    when dev=band fall=last from=5u to=30u
meas tran dev_end max  dev from=29u to=30u
meas tran peak_v  max  v(vdd) from=5u to=30u
meas tran vr_max  max  v(vrect)
meas tran vg_max  max  v(gate)
if dev_end < band
  let t_us = (t_in - 5u) * 1e6
  echo "t_us = $&t_us"
end
let stress = max(vr_max, vg_max)
echo "stress_v = $&stress"
.endc
.end
