* bg_loop.sp    bandgap loop gain and phase margin
.param vdd=2.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_bandgap.spice

* ---------------------------------------------------------------------------
* supply
* ---------------------------------------------------------------------------
VSUP  SUP   0     {vdd}
RSUP  SUP   VRECT 10

* ---------------------------------------------------------------------------
* loop opened at the amplifier output
* ---------------------------------------------------------------------------
* LBRK closes the loop for the operating point and opens it above 1 Hz, and
* CINJ carries the test signal onto the second-stage gate.
XBG   VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF AMP DRIVE 0 tf_bandgap_loop
LBRK  AMP   DRIVE 1e9
CINJ  DRIVE INJ   1
VINJ  INJ   0     dc 0 ac 1

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
CREF  VREF  0     500f
XREA  IBEA  IBEA  0 0 sg13_hv_nmos w=2u l=2u
XRBF  IBBUF IBBUF 0 0 sg13_hv_nmos w=2u l=2u
XRPR  IBPOR IBPOR 0 0 sg13_hv_nmos w=1u l=2u
XRRB  IBRB  IBRB  0 0 sg13_hv_nmos w=1u l=2u

* The start-up latch leaves the all-off state as a second operating point,
* so the nodesets pick the running one that the power-up reaches, and a
* reference away from 1.2 V prints no figure.
.nodeset v(vref)=1.2 v(xbg.vcore)=1.2
.option method=gear reltol=1e-4
.save v(amp) v(drive) v(vref)

.control
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
if vref_op < 1.1 | vref_op > 1.3
  echo "measures_missing = 1"
  quit
end
ac dec 40 10 1g
let loop = -v(amp)/v(drive)
let mag_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find mag_db at=10
meas ac ugf_hz when mag_db=0 fall=1
meas ac phase_ugf find phase when mag_db=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf_hz/1e3
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
print mag_db[0] phase[0] mag_db[40] phase[40] mag_db[80] phase[80] mag_db[120] phase[120] mag_db[160] phase[160] mag_db[200] phase[200]
.endc
.end
