field_ramp: falling field ramp through the sensitivity point
* ----------------------------------------------------------------------------
* field_ramp.sp    falling field ramp through the sensitivity point
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.param e_hi=0.6 e_top=0.6 t_hold=26u t_drop=1n t_flat=0 tau_ramp=25u t_end=80u
.option method=gear reltol=1e-3 abstol=1e-10

* ---- reader field ----------------------------------------------------------
* The envelope rises to e_hi in 1 us and holds it until the rail has started,
* falls to e_top in t_drop, stays there for t_flat, and then decays
* exponentially with tau_ramp. A constant relative rate keeps the error from
* C_store's lag the same share of the EMF at every corner.
.param t_fall={t_hold + max(t_drop, 1n)} t_ramp={t_hold + max(t_drop, 1n) + t_flat}
BENV   env 0 v = time < 1u ? {e_hi} * time / 1u : time < {t_hold} ? {e_hi}
+              : time < {t_fall} ? {e_hi} + ({e_top} - {e_hi}) * (time - {t_hold}) / {max(t_drop, 1n)}
+              : time < {t_ramp} ? {e_top} : {e_top} * exp(-(time - {t_ramp}) / {tau_ramp})
BEMF   emf lb v = v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- pins ------------------------------------------------------------------
RMOD   mod 0 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
CATB   atb 0 50p

.csparam t_hold={t_hold}
.csparam t_fall={t_fall}
.csparam t_ramp={t_ramp}
.csparam t_end={t_end}

.control
save v(vdd) v(la) v(lb) v(env) v(vbyp) v(xdut.vbr)

* ngspice lowers trtol to 1 for the XSPICE instances of the co-simulated
* controller, which takes 2.5 times as many time points. The controller's
* events are breakpoints of their own, so the usual value is kept.
set xtrtol=7

* The run ends once the rail has clearly left regulation on the ramp.
stop when time > $&t_ramp when v(vdd) < 1.1
tran 4n $&t_end 0 4n
let vant = abs(v(la) - v(lb))

* strong-field rail and its band
let t_a = t_hold - 3u
meas tran rail_strong avg v(vdd) from=t_a to=t_hold
let band = 0.98 * rail_strong
echo "rail_strong = $&rail_strong"

* first exit from the band after the hold
let t_sens = -1
meas tran t_sens when v(vdd)=band fall=1 from=t_hold
if t_sens > 0
  let t_sens_us = t_sens * 1e6
  let t_ramp_us = t_ramp * 1e6
  echo "t_sens_us = $&t_sens_us"
  echo "t_ramp_us = $&t_ramp_us"
  meas tran emf_sens_v find v(env) at=t_sens
  let t_lo = t_sens - 0.1u
  let t_hi = t_sens + 0.1u
  meas tran vant_sens_v max vant from=t_lo to=t_hi
  echo "emf_sens_v = $&emf_sens_v"
  echo "vant_sens_v = $&vant_sens_v"
end

* device stress
meas tran stress_vbr max v(xdut.vbr)
meas tran stress_ant max vant
meas tran stress_pad max v(vbyp)
let stress_v = stress_vbr
if stress_ant > stress_v
  let stress_v = stress_ant
end
if stress_pad > stress_v
  let stress_v = stress_pad
end
echo "stress_v = $&stress_v"
.endc
.end
