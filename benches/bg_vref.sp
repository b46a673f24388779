bg_vref: bandgap reference voltage at the corner supply
* ----------------------------------------------------------------------------
* bg_vref.sp    VREF, bias currents and the error from 1.2 V
* ----------------------------------------------------------------------------
.param vdd=2.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_bandgap.spice

* ---------------------------------------------------------------------------
* time steps and window
* ---------------------------------------------------------------------------
* tmax is the largest time step and tread the reading. tools/step_check.py
* compares both against 10 ns and 40 us, the reference.
.param tmax=100n tread=40u
.csparam tmax={tmax}
.csparam tread={tread}

* ---------------------------------------------------------------------------
* supply
* ---------------------------------------------------------------------------
* The supply ramps from zero, so the start-up latch is set as in the field.
VSUP  SUP   0     pwl(0 0 5u {vdd})
RSUP  SUP   VRECT 10

* ---------------------------------------------------------------------------
* device under test and receivers
* ---------------------------------------------------------------------------
XBG   VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF 0 tf_bandgap
CREF  VREF  0     500f
VMEA  IBEA  REA   0
VMBF  IBBUF RBF   0
VMPR  IBPOR RPR   0
VMRB  IBRB  RRB   0
XREA  REA   REA   0 0 sg13_hv_nmos w=2u l=2u
XRBF  RBF   RBF   0 0 sg13_hv_nmos w=2u l=2u
XRPR  RPR   RPR   0 0 sg13_hv_nmos w=1u l=2u
XRRB  RRB   RRB   0 0 sg13_hv_nmos w=1u l=2u

.option method=gear reltol=1e-4
.save v(vref) v(vptat) i(vsup) i(vmea) i(vmbf) i(vmpr) i(vmrb)

.control
tran $&tmax $&tread 0 $&tmax uic
let vref_v = -1
meas tran vref_v  find v(vref)  at=$&tread
meas tran vptat_v find v(vptat) at=$&tread
meas tran isup    find i(vsup)  at=$&tread
meas tran iea  find i(vmea) at=$&tread
meas tran ibf  find i(vmbf) at=$&tread
meas tran ipr  find i(vmpr) at=$&tread
meas tran irb  find i(vmrb) at=$&tread
* A reference that never started prints no figure.
if vref_v < 0.6
  echo "reference_dead = 1"
else
let vref_mv = vref_v*1000
let err_mv = abs(vref_v - 1.2)*1000
let i_ua = -isup*1e6
let ibea_ua = iea*1e6
let ibbuf_ua = ibf*1e6
let ibpor_ua = ipr*1e6
let ibrb_ua = irb*1e6
echo "vref_v = $&vref_v"
echo "vref_mv = $&vref_mv"
echo "err_mv = $&err_mv"
echo "vptat_v = $&vptat_v"
echo "i_ua = $&i_ua"
echo "ibea_ua = $&ibea_ua"
echo "ibbuf_ua = $&ibbuf_ua"
echo "ibpor_ua = $&ibpor_ua"
echo "ibrb_ua = $&ibrb_ua"
end
.endc
.end
