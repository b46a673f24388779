iq: quiescent current from the bypass pad
* ----------------------------------------------------------------------------
* iq.sp    quiescent current at 2.0 V, no load, no field
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.option method=gear reltol=1e-4

* The current is read from a transient after start-up, because a failed
* operating point would leave the latches undecided.
VPAD   pad 0 pwl(0 0 5u {vdd})
RPAD   pad vbyp 10
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront

.control
save v(vdd) v(vbyp) i(vpad)
tran 10n 45u 0 10n
meas tran ipad avg i(vpad) from=35u to=45u
let i_ua = -ipad * 1e6
echo "i_ua = $&i_ua"
meas tran rail_v avg v(vdd) from=35u to=45u
meas tran stress_v max v(vbyp)
.endc
.end
