* bg_start.sp    bandgap start-up on fast and slow supply ramps
.param vdd=2.0
.param tramp=1u
.csparam vdd_cs={vdd}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_bandgap.spice
.include ../cells/tf_por.spice

* ---------------------------------------------------------------------------
* supply ramp
* ---------------------------------------------------------------------------
VSUP  SUP   0     pwl(0 0 {tramp} {vdd})
RSUP  SUP   VRECT 10

* ---------------------------------------------------------------------------
* device under test, flag detector and loads
* ---------------------------------------------------------------------------
XBG   VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF 0 tf_bandgap
CREF  VREF  0     500f
XREA  IBEA  IBEA  0 0 sg13_hv_nmos w=2u l=2u
XRBF  IBBUF IBBUF 0 0 sg13_hv_nmos w=2u l=2u
VRAIL VDD   0     0
XPOR  VRECT VDD   VREF IBPOR RSTN RDYH BGOKH 0 tf_por
XRRB  IBRB  IBRB  0 0 sg13_hv_nmos w=1u l=2u

.option method=gear reltol=1e-3
.save v(vrect) v(vref) v(bgokh)

.control
let worst_us = 0
let peak_v = 0
let bgok_worst = 0
let vref_pk = 0

* fast ramp
tran 5n 40u uic
let vfinal = v(vref)[length(v(vref)) - 1]
let band = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran t_settle when band=0 fall=last
meas tran vmax max v(vrect)
meas tran vref_max max v(vref)
let vref_pk = vref_max
let t_supply = 1u*min(1.6/vdd_cs, 1)
let t_fast = (t_settle - t_supply)*1e6
echo "t_fast_us = $&t_fast"
let worst_us = t_fast
let flag = v(bgokh) - 0.5*v(vrect)
meas tran t_flag when flag=0 rise=1
meas tran flag_1us find v(bgokh) at=1u
let bgok_fast = (t_flag - t_supply)*1e6
echo "bgok_fast_us = $&bgok_fast"
echo "bgok_at_1us_v = $&flag_1us"
if bgok_fast > bgok_worst
  let bgok_worst = bgok_fast
end
let peak_v = vmax

* slow ramp
alterparam tramp=1m
reset
tran 50n 1.04m uic
let vfinal = v(vref)[length(v(vref)) - 1]
let band = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran t_settle when band=0 fall=last
meas tran vmax max v(vrect)
meas tran vref_max max v(vref)
if vref_max > vref_pk
  let vref_pk = vref_max
end
let t_supply = 1m*min(1.6/vdd_cs, 1)
let t_slow = (t_settle - t_supply)*1e6
echo "t_slow_us = $&t_slow"
let flag = v(bgokh) - 0.5*v(vrect)
meas tran t_flag when flag=0 rise=1
let bgok_slow = (t_flag - t_supply)*1e6
echo "bgok_slow_us = $&bgok_slow"
if bgok_slow > bgok_worst
  let bgok_worst = bgok_slow
end
if t_slow > worst_us
  let worst_us = t_slow
end
if vmax > peak_v
  let peak_v = vmax
end

echo "t_us = $&worst_us"
echo "stress_v = $&peak_v"
echo "bgok_us = $&bgok_worst"
echo "vref_peak_v = $&vref_pk"
.endc
.end
