rail: regulated rail from the bypass pad
* ----------------------------------------------------------------------------
* rail.sp    rail accuracy from the bypass pad, no field
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
* The bandgap's diode groups run below 0.1 uA, and with ngspice's 1 pA of
* abstol one mismatch sample stopped on a time step during start-up.
.option method=gear reltol=1e-4 abstol=1e-13

* ---- time steps and window ------------------------------------------------
* tmax is the largest time step and tload the load step. tools/step_check.py
* compares both against 10 ns and 40 us, the reference.
.param tmax=100n tload=40u
.param tstop={tload + 15u}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam tquiet={tload - 5u}
.csparam tload={tload}
.csparam tsettled={tload + 10u}

* ---- pad and load ----------------------------------------------------------
* The pad ramps in 5 us and feeds VRECT through 10 ohm. LA and LB stay open
* as at wafer sort. The 200 uA load comes in after start-up, so that it never
* drives the rail below ground.
VPAD   pad 0 pwl(0 0 5u {vdd})
RPAD   pad vbyp 10
ILOAD  vdd 0 pwl(0 0 {tload} 0 {tload + 1u} 200u)
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
CATB   atb 0 50p

.control
save v(vdd) v(vbyp) v(pad) i(vpad)
tran $&tmax $&tstop 0 $&tmax
meas tran rail_0 avg v(vdd) from=$&tquiet to=$&tload
meas tran rail_200 avg v(vdd) from=$&tsettled to=$&tstop
let err0 = abs(rail_0 - 1.2)
let err200 = abs(rail_200 - 1.2)
let err_mv = max(err0, err200) * 1000
echo "err_mv = $&err_mv"
meas tran ipad avg i(vpad) from=$&tquiet to=$&tload
let ibyp_ua = -ipad * 1e6
echo "ibyp_ua = $&ibyp_ua"
meas tran pad_v avg v(pad) from=$&tquiet to=$&tload
meas tran vrect_v avg v(vbyp) from=$&tquiet to=$&tload
let pad_drop_mv = (pad_v - vrect_v) * 1000
echo "pad_drop_mv = $&pad_drop_mv"
meas tran stress_v max v(vbyp)
.endc
.end
