testmode: reference on the test bus
* ----------------------------------------------------------------------------
* testmode.sp    test key, VREF selection and the 50 pF test bus
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.5 vio=1.2
.option method=gear reltol=1e-4

* ---- pad and tester --------------------------------------------------------
* The tester drives TCK and TDI at 10 MHz through 1 kohm with 1 ns edges.
* TDI holds the key 0xB4 and then the command 0100 (EN, SEL 0), most
* significant bit first, changing half a period before each rising edge.
VPAD   pad 0 pwl(0 0 5u {vdd})
RPAD   pad vbyp 10
VTCK   tcksrc 0 pulse(0 {vio} 34.9995u 1n 1n 49n 100n 12)
RTCK   tcksrc tck 1k
VTDI   tdilev 0 pwl(0 0 34.9500u 0 34.9510u 1 35.0500u 1 35.0510u 0 35.1500u 0 35.1510u 1 35.3500u 1 35.3510u 0 35.4500u 0 35.4510u 1 35.5500u 1 35.5510u 0 35.8500u 0 35.8510u 1 35.9500u 1 35.9510u 0)
BTDI   tdisrc 0 v = {vio} * v(tdilev)
RTDI   tdisrc tdi 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
CATB   atb 0 50p

.control
save v(atb) v(xdut.vref) v(vbyp) v(pad) i(vpad) v(xdut.test) v(xdut.sel0)
tran 10n 86.2000u 0 10n
meas tran atb_v find v(atb) at=86.1000u
meas tran vref_v find v(xdut.vref) at=86.1000u
let vref_err_mv = abs(atb_v - vref_v) * 1000
echo "vref_err_mv = $&vref_err_mv"
meas tran test_v find v(xdut.test) at=86.1000u
meas tran ipad avg i(vpad) from=76.1000u to=86.1000u
let ibyp_ua = -ipad * 1e6
echo "ibyp_ua = $&ibyp_ua"
meas tran pad_v avg v(pad) from=76.1000u to=86.1000u
meas tran vrect_v avg v(vbyp) from=76.1000u to=86.1000u
let pad_drop_mv = (pad_v - vrect_v) * 1000
echo "pad_drop_mv = $&pad_drop_mv"
meas tran stress_v max v(vbyp)
.endc
.end
