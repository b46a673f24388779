bg_start: bandgap and ready flag on supply ramps
* ----------------------------------------------------------------------------
* bg_start.sp    bandgap and ready flag on 1 us and 1 ms supply ramps
* ----------------------------------------------------------------------------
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

* ---- supply ramp -----------------------------------------------------------
VSUP  SUP   0     pwl(0 0 {tramp} {vdd})
RSUP  SUP   VRECT 10

* ---- device under test, ready flag and loads -------------------------------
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
* Every measure starts from -1, so one that fails leaves a mark. The
* figures are printed only when all of them ran and VREF ended above 0.6 V.
let missing = 0
let t_worst = -1e9
let delay_worst = -1e9
let bgok_worst = -1e9
let vref_peak = 0
let stress = 0

* ---- fast ramp -------------------------------------------------------------
tran 5n 40u uic
let t_supply = 1u*min(1.6/vdd_cs, 1)
let t_settle = -1
let t_flag = -1
let vref_max = -1
let vmax = -1
let vfinal = v(vref)[length(v(vref)) - 1]
let band = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran t_settle when band=0 fall=last
let flag = v(bgokh) - 0.5*v(vrect)
meas tran t_flag when flag=0 rise=1
meas tran vref_max max v(vref)
meas tran vmax max v(vrect)
if t_settle < 0 | t_flag < 0 | vref_max < 0 | vmax < 0 | vfinal < 0.6
  let missing = missing + 1
end
let t_fast = (t_settle - t_supply)*1e6
let delay_fast = (t_flag - t_settle)*1e6
let bgok_fast = (t_flag - t_supply)*1e6
echo "t_fast_us = $&t_fast"
echo "delay_fast_us = $&delay_fast"
echo "vref_fast_v = $&vref_max"
if t_fast > t_worst
  let t_worst = t_fast
end
if delay_fast > delay_worst
  let delay_worst = delay_fast
end
if bgok_fast > bgok_worst
  let bgok_worst = bgok_fast
end
if vref_max > vref_peak
  let vref_peak = vref_max
end
if vmax > stress
  let stress = vmax
end

* ---- slow ramp -------------------------------------------------------------
alterparam tramp=1m
reset
tran 50n 1.04m uic
let t_supply = 1m*min(1.6/vdd_cs, 1)
let t_settle = -1
let t_flag = -1
let vref_max = -1
let vmax = -1
let vfinal = v(vref)[length(v(vref)) - 1]
let band = abs(v(vref) - vfinal) - 0.01*vfinal
meas tran t_settle when band=0 fall=last
let flag = v(bgokh) - 0.5*v(vrect)
meas tran t_flag when flag=0 rise=1
meas tran vref_max max v(vref)
meas tran vmax max v(vrect)
if t_settle < 0 | t_flag < 0 | vref_max < 0 | vmax < 0 | vfinal < 0.6
  let missing = missing + 1
end
let t_slow = (t_settle - t_supply)*1e6
let delay_slow = (t_flag - t_settle)*1e6
let bgok_slow = (t_flag - t_supply)*1e6
echo "t_slow_us = $&t_slow"
echo "delay_slow_us = $&delay_slow"
echo "vref_slow_v = $&vref_max"
if t_slow > t_worst
  let t_worst = t_slow
end
if delay_slow > delay_worst
  let delay_worst = delay_slow
end
if bgok_slow > bgok_worst
  let bgok_worst = bgok_slow
end
if vref_max > vref_peak
  let vref_peak = vref_max
end
if vmax > stress
  let stress = vmax
end

* ---- figures ---------------------------------------------------------------
if missing > 0
  echo "measures_missing = $&missing"
else
  echo "t_us = $&t_worst"
  echo "flag_delay_us = $&delay_worst"
  echo "bgok_us = $&bgok_worst"
  echo "vref_peak_v = $&vref_peak"
  echo "stress_v = $&stress"
end
.endc
.end
