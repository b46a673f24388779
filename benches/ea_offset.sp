ea_offset: error amplifier input offset from a sweep of the feedback input
* ----------------------------------------------------------------------------
* ea_offset.sp    error amplifier input offset at its working gate level
* ----------------------------------------------------------------------------
.param vdd=2.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tf_ldo_ea.spice

* ---------------------------------------------------------------------------
* supply, reference, bias and feedback input
* ---------------------------------------------------------------------------
VSUP  VRECT 0     {vdd}
VREF  VREF  0     1.2
IBEA  VRECT IBEA  1u
VFB   FB    0     1.2
XEA   VRECT VREF FB IBEA CMP GATE 0 tf_ldo_ea
CCMP  CMP   0     5p

* ---------------------------------------------------------------------------
* working point
* ---------------------------------------------------------------------------
* The pass device conducts its load with GATE about 0.8 V below VRECT. The
* offset is the FB that puts GATE there, less VREF. A sweep finds it where a
* closed loop of this gain often fails to converge at ss_cold.
BDIFF DIFF  0     v = v(GATE) - ({vdd} - 0.8)

.option method=gear reltol=1e-4
.save v(fb) v(diff)

.control
let fb_at = -1
dc VFB 1.17 1.23 20u
meas dc fb_at when v(diff)=0
* A stage that never reaches the working point prints no figure.
if fb_at < 0
  echo "no_crossing = 1"
else
  let offset = (fb_at - 1.2)*1000
  echo "offset_mv = $&offset"
end
.endc
.end
