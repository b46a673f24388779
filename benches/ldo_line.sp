ldo_line: rail through modulation bursts on VRECT
* ----------------------------------------------------------------------------
* ldo_line.sp    rail error through modulation bursts on VRECT
* ----------------------------------------------------------------------------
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
* supply bursts
* ----------------------------------------------------------------------------
* VRECT sits flat at its unmodulated level, then runs ten subcarrier periods
* and is flat again. In each period it falls over the MOD-high half, returns
* within 0.3 us as the bridge recharges C_store, and holds for the rest of
* the MOD-low half. Field runs showed the recharge near 1 V/us, which the
* 0.32 V burst matches and the 0.65 V burst doubles. The flat level is vdd
* plus the depth, lowered where needed to keep the peak within 3.5 V, so the
* trough never falls below vdd.
.param period = 2.36u
.param fall   = 1.18u
.param rise   = 0.3u
.param count  = 10
.param first  = 10u
.param second = 50u
.param depth1 = 0.32
.param depth2 = 0.65
.param top1   = 'min(vdd + depth1, 3.5)'
.param top2   = 'min(vdd + depth2, 3.5)'
BPH1   PH1   0      v = 'time >= first && time < first + count * period ? (time - first) / period - floor((time - first) / period) : 1'
BPH2   PH2   0      v = 'time >= second && time < second + count * period ? (time - second) / period - floor((time - second) / period) : 1'
BTH1   TH1   0      v = 'v(ph1) * period < fall ? v(ph1) * period / fall : max(1 - (v(ph1) * period - fall) / rise, 0)'
BTH2   TH2   0      v = 'v(ph2) * period < fall ? v(ph2) * period / fall : max(1 - (v(ph2) * period - fall) / rise, 0)'
BSAW   SUP   0      v = 'time < second - 5u ? top1 - depth1 * v(th1) : top2 - depth2 * v(th2)'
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
ILOAD  VDD   0      {iload}

.option method=gear reltol=1e-4
.save v(vdd) v(vrect) v(gate) v(cmp)

* ----------------------------------------------------------------------------
* errors in each burst and in the flat tail after it
* ----------------------------------------------------------------------------
* Each tail runs at least 11 us past the last tooth, which covers the
* recovery of the loop after the last rise.
.control
tran 5n 90u
let error = abs(v(vdd) - 1.2)
meas tran ref1     avg   v(vdd) from=5u     to=10u
meas tran burst1   max   error  from=10u    to=33.6u
meas tran tail1    max   error  from=33.6u  to=45u
meas tran ref2     avg   v(vdd) from=45u    to=50u
meas tran burst2   max   error  from=50u    to=73.6u
meas tran tail2    max   error  from=73.6u  to=90u
meas tran vr_max   max   v(vrect) from=0    to=90u
meas tran vr_min   min   v(vrect) from=10u  to=90u
meas tran vg_max   max   v(gate)  from=0    to=90u
meas tran vc_max   max   v(cmp)   from=0    to=90u
let burst_err_mv = 1000 * max(burst1, burst2)
let tail_err_mv = 1000 * max(tail1, tail2)
let err_mv = max(burst_err_mv, tail_err_mv)
let stress = max(vr_max, max(vg_max, vc_max))
echo "burst_err_mv = $&burst_err_mv"
echo "tail_err_mv = $&tail_err_mv"
echo "err_mv = $&err_mv"
echo "stress_v = $&stress"
.endc
.end
