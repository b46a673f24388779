limiter: leak at 2.0 V and clamp at 10 mA
* ----------------------------------------------------------------------------
* limiter.sp    limiter leak, clamp and current step
* ----------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tf_limiter.spice

.param vdd=2.0

* ---- leak ------------------------------------------------------------------
VHOLD  hold 0 2.0
RHOLD  hold vleak 10
XLEAK  vleak vlim1 0 0 tf_limiter

* ---- clamp -----------------------------------------------------------------
* The feed steps from 1 mA to 10 mA with a 100 ns edge into the bridge node
* capacitor, which shows the loop's overshoot as well as the clamp.
IFEED  0 vbr pwl(0 0 2u 1m 10u 1m 10.1u 10m 30u 10m)
XCVBR  vbr 0 cap_cmim w=82u l=82u
XCLAMP vbr vlim2 0 0 tf_limiter

* ---- clamp with the blocking switch closed ---------------------------------
* The same step, with C_store hanging on the bridge node through about
* 40 ohm of switch, the other load that the limiter loop sees.
IFEED2 0 vbr2 pwl(0 0 2u 1m 10u 1m 10.1u 10m 30u 10m)
XCVBR2 vbr2 0 cap_cmim w=82u l=82u
XRSW   vbr2 vst 0 rppd w=6u l=0.9u
XCST   vst 0 cap_cmim w=730u l=730u
XCLMP2 vbr2 vlim3 0 0 tf_limiter

.control
save v(vbr) v(vbr2) i(vhold)
tran 2n 30u 0 2n
meas tran leak avg i(vhold) from=25u to=30u
let i_2v0_ua = -leak * 1e6
echo "i_2v0_ua = $&i_2v0_ua"
meas tran vrect_10ma_v avg v(vbr) from=25u to=30u
meas tran v1ma avg v(vbr) from=8u to=10u
meas tran step_peak_v max v(vbr) from=10u to=30u
let step_over_mv = (step_peak_v - vrect_10ma_v) * 1000
echo "step_over_mv = $&step_over_mv"
meas tran closed_10ma_v avg v(vbr2) from=25u to=30u
meas tran step_peak_closed_v max v(vbr2) from=10u to=30u
meas tran stress_v max v(vbr)

* onset, the hold voltage at 1 uA
dc vhold 1.5 3.0 2m
let ileak = -i(vhold)
meas dc onset_v when ileak=1u
.endc
.end
