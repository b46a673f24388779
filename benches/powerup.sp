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
* as soon as VRECT can drive them. Each latch is preset by vpre across it,
* which the PMOS drain junctions, forward biased by vpre while VRECT is
* still at zero, pass only picoamperes of. A preset of 1 V bled away through
* them before VRECT could hold it.
.param vpre=0.3
.csparam vpre={vpre}
VPAD   pad 0 pwl(0 0 2u {vdd})
RPAD   pad vbyp 10
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
.ic v(xdut.xlsmod.lowside)={vpre} v(xdut.xlsmod.highside)=0 v(xdut.xlstst.lowside)={vpre} v(xdut.xlstst.highside)=0 v(xdut.xlsel0.lowside)={vpre} v(xdut.xlsel0.highside)=0 v(xdut.xlsel1.lowside)={vpre} v(xdut.xlsel1.highside)=0 v(xdut.xlsel2.lowside)={vpre} v(xdut.xlsel2.highside)=0 v(xdut.xlsel3.lowside)={vpre} v(xdut.xlsel3.highside)=0

* ---- gates counted as closed -------------------------------------------------
* A gate counts as closed once either device has a threshold of gate drive:
* SELH above the lower of its input and TBIN, or SELB below the higher. The
* thresholds come from diode-connected copies of the mux devices at 100 nA per
* square, so they follow the corner. Body effect is left out, which makes the
* count err towards closed.
VREPS  reps 0 3.3
IREPN  reps vtn 166n
XREPN  vtn vtn 0 0 sg13_hv_nmos w=1u l=0.6u
XREPP  vtp vtp reps reps sg13_hv_pmos w=2u l=0.5u
IREPP  vtp 0 400n

.control
save v(vdd) v(vbyp) v(xdut.modh) v(xdut.xlsmod.lowside) v(xdut.tbin) v(vtn) v(vtp) v(reps)
save v(xdut.vref) v(xdut.vptat) v(xdut.vlim)
save v(xdut.selh0) v(xdut.selh1) v(xdut.selh2) v(xdut.selh3)
save v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3)
tran 10n 45u 0 10n

* The presets must still stand at the first step, or the ramp tests nothing.
meas tran preset_v find v(xdut.xlsmod.lowside) at=10n
let preset_ok = preset_v gt vpre / 2
if preset_ok
  meas tran modgate_v max v(xdut.modh) from=50n to=45u
  echo "modgate_v = $&modgate_v"
end

let vth_n = v(vtn)
let vth_p = v(reps) - v(vtp)
let out = v(xdut.tbin)
let low0 = (v(xdut.vref) + out - abs(v(xdut.vref) - out)) / 2
let high0 = (v(xdut.vref) + out + abs(v(xdut.vref) - out)) / 2
let low1 = (v(vdd) + out - abs(v(vdd) - out)) / 2
let high1 = (v(vdd) + out + abs(v(vdd) - out)) / 2
let low2 = (v(xdut.vptat) + out - abs(v(xdut.vptat) - out)) / 2
let high2 = (v(xdut.vptat) + out + abs(v(xdut.vptat) - out)) / 2
let low3 = (v(xdut.vlim) + out - abs(v(xdut.vlim) - out)) / 2
let high3 = (v(xdut.vlim) + out + abs(v(xdut.vlim) - out)) / 2
let on0 = ((v(xdut.selh0) - low0 gt vth_n) + (high0 - v(xdut.selb0) gt vth_p)) gt 0
let on1 = ((v(xdut.selh1) - low1 gt vth_n) + (high1 - v(xdut.selb1) gt vth_p)) gt 0
let on2 = ((v(xdut.selh2) - low2 gt vth_n) + (high2 - v(xdut.selb2) gt vth_p)) gt 0
let on3 = ((v(xdut.selh3) - low3 gt vth_n) + (high3 - v(xdut.selb3) gt vth_p)) gt 0
let closed = on0 + on1 + on2 + on3
meas tran gates_on max closed from=50n to=45u
meas tran vth_n_v avg vth_n from=50n to=45u
meas tran vth_p_v avg vth_p from=50n to=45u

meas tran rail_end avg v(vdd) from=40u to=45u
let rail_err_mv = abs(rail_end - 1.2) * 1000
echo "rail_err_mv = $&rail_err_mv"
meas tran stress_v max v(vbyp)
.endc
.end
