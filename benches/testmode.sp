testmode: reference on the test bus
* ----------------------------------------------------------------------------
* testmode.sp    test key, VREF selection and the 50 pF test bus
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.5 vio=1.2
.option method=gear reltol=1e-4

* ---- time steps and window ------------------------------------------------
* tmax is the largest time step and tkey the start of the key, once the rail
* is up. The bus is read 50 us after the last selection, which the last
* command bit makes at tkey + 1.9 us. tools/step_check.py compares both
* against 10 ns and 35 us, the reference.
.param tmax=100n tkey=25u
.param tread={tkey + 51.9u}
.csparam tmax={tmax}
.csparam tread={tread}
.csparam tstop={tread + 0.1u}
.csparam tfrom={tread - 10u}
.csparam tkey={tkey}

* ---- pad and tester --------------------------------------------------------
* The tester drives TCK and TDI at 10 MHz through 1 kohm with 1 ns edges.
* TDI holds the key 0xB4 and then the commands 0100 (EN, SEL 0), 0110 (EN,
* SEL 2) and 0100 again, most significant bit first, changing half a period
* before each rising edge. Going to VPTAT and back moves the mux node from
* VREF to the emitter node and back, whose charge VREF must recover from.
VPAD   pad 0 pwl(0 0 5u {vdd})
RPAD   pad vbyp 10
VTCK   tcksrc 0 pulse(0 {vio} {tkey - 0.5n} 1n 1n 49n 100n 20)
RTCK   tcksrc tck 1k
VTDI   tdilev 0 pwl(0 0
+      {tkey - 50n} 0 {tkey - 49n} 1 {tkey + 50n} 1 {tkey + 51n} 0
+      {tkey + 150n} 0 {tkey + 151n} 1 {tkey + 350n} 1 {tkey + 351n} 0
+      {tkey + 450n} 0 {tkey + 451n} 1 {tkey + 550n} 1 {tkey + 551n} 0
+      {tkey + 850n} 0 {tkey + 851n} 1 {tkey + 950n} 1 {tkey + 951n} 0
+      {tkey + 1250n} 0 {tkey + 1251n} 1 {tkey + 1450n} 1 {tkey + 1451n} 0
+      {tkey + 1650n} 0 {tkey + 1651n} 1 {tkey + 1750n} 1 {tkey + 1751n} 0)
BTDI   tdisrc 0 v = {vio} * v(tdilev)
RTDI   tdisrc tdi 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
CATB   atb 0 50p

.control
save v(atb) v(xdut.vref) v(vbyp) v(pad) i(vpad) v(xdut.test) v(vdd)
tran $&tmax $&tstop 0 $&tmax
meas tran atb_v find v(atb) at=$&tread
meas tran vref_v find v(xdut.vref) at=$&tread
let vref_err_mv = abs(atb_v - vref_v) * 1000
echo "vref_err_mv = $&vref_err_mv"
meas tran test_v find v(xdut.test) at=$&tread
meas tran ipad avg i(vpad) from=$&tfrom to=$&tread
let ibyp_ua = -ipad * 1e6
echo "ibyp_ua = $&ibyp_ua"
meas tran pad_v avg v(pad) from=$&tfrom to=$&tread
meas tran vrect_v avg v(vbyp) from=$&tfrom to=$&tread
let pad_drop_mv = (pad_v - vrect_v) * 1000
echo "pad_drop_mv = $&pad_drop_mv"

* rail from the key to the reading, through every change of selection
let rail_error = abs(v(vdd) - 1.2)
meas tran rail_dev max rail_error from=$&tkey to=$&tread
let rail_err_mv = rail_dev * 1000
echo "rail_err_mv = $&rail_err_mv"
meas tran stress_v max v(vbyp)
.endc
.end
