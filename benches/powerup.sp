powerup: supply ramp with the level shifters preset wrong
* ----------------------------------------------------------------------------
* powerup.sp    VRECT ramp with every level shifter preset wrong
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.option method=gear reltol=1e-4

* ---- supply ----------------------------------------------------------------
* VRECT ramps from zero to the corner supply in 2 us with every shifter
* latched on at the start and the rail down. The hold must clear the latches
* as soon as VRECT can drive them.
VPAD   pad 0 pwl(0 0 2u {vdd})
RPAD   pad vbyp 10
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
.ic v(xdut.xlsmod.lowside)=1.0 v(xdut.xlsmod.highside)=0 v(xdut.xlstst.lowside)=1.0 v(xdut.xlstst.highside)=0 v(xdut.xlsel0.lowside)=1.0 v(xdut.xlsel0.highside)=0 v(xdut.xlsel1.lowside)=1.0 v(xdut.xlsel1.highside)=0 v(xdut.xlsel2.lowside)=1.0 v(xdut.xlsel2.highside)=0 v(xdut.xlsel3.lowside)=1.0 v(xdut.xlsel3.highside)=0

.control
save v(vdd) v(vbyp) v(xdut.modh) v(xdut.selh0) v(xdut.selh1) v(xdut.selh2) v(xdut.selh3)
tran 10n 45u 0 10n
meas tran modgate_v max v(xdut.modh) from=50n to=45u
let half = v(vbyp) / 2
let closed = (v(xdut.selh0) gt half) + (v(xdut.selh1) gt half) + (v(xdut.selh2) gt half) + (v(xdut.selh3) gt half)
meas tran gates_on max closed from=50n to=45u
meas tran rail_end avg v(vdd) from=40u to=45u
let rail_err_mv = abs(rail_end - 1.2) * 1000
echo "rail_err_mv = $&rail_err_mv"
meas tran stress_v max v(vbyp)
.endc
.end
