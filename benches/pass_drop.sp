pass_drop: pass device drop at 220 uA with the gate near ground
* ----------------------------------------------------------------------------
* pass_drop.sp    pass device drop at 220 uA, gate near ground
* ----------------------------------------------------------------------------
.param vdd=2.0

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tf_ldo_pass.spice

* ----------------------------------------------------------------------------
* supply, gate drive and load
* ----------------------------------------------------------------------------
* The error amplifier's tail keeps GATE about 0.2 V above ground at most,
* so the drop is taken there rather than with the gate on the rail.
VSUP   VRECT 0     {vdd}
VGATE  DRIVE 0     0.2
RGATE  DRIVE GATE  10k
VCMP   CMP   0     0.6
VRDY   BGOKH 0     {vdd}
ILOAD  VDD   0     220u

XPASS  VRECT GATE CMP VDD BGOKH 0 tf_ldo_pass

.option method=gear reltol=1e-4
.save v(vrect) v(vdd)

.control
op
* A pass device that does not conduct leaves the rail near ground or below;
* print no figure then.
if v(vdd) < 0.1
  echo "rail_dead = 1"
else
  let drop = (v(vrect) - v(vdd)) * 1000
  echo "drop_mv = $&drop"
end
.endc
.end
