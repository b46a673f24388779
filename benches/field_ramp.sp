field_ramp: coarse and fine falling field ramps through the sensitivity point
* ----------------------------------------------------------------------------
* field_ramp.sp    coarse and fine falling ramps through the sensitivity point
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.param e_hi=0.6 t_hold=26u tau_coarse=25u v_trip=1.15 top=1.22
.param t_rise=1u t_high=3u t_drop=2u t_flat=4u tau_fine=120u t_end=160u
* gear damps the tank numerically at the 4 ns step and reads the EMF about
* 2 % high, so the ramps use the trapezoidal method. A gmin of 1e-11 gets it
* past a time step that stalled in a group A npn of the bandgap at 8.1 us at
* ss_cold. With an abstol of 0.1 nA and a 4 ns step the deck stopped in the
* same group during start-up at ff_hot, so it keeps ngspice's abstol and a
* 3 ns step.
.option method=trap reltol=1e-3 gmin=1e-11

* ---- reader field ----------------------------------------------------------
* The envelope rises to e_hi in 1 us and holds it until the rail has started,
* then decays with tau_coarse. Once the rail is below v_trip the field goes
* back to e_hi, drops to top times the EMF at the trip, stays there for
* t_flat, and decays with tau_fine. Each ramp has a constant relative rate,
* so the error from the rail's lag is the same share of the EMF at every
* corner, and the two points give the lag.
*
* CLK latches the trip and then counts the time since it, 1 V per us. It
* leaks through 1 Tohm only, so the count stays exact to 1e-5.
.param t_back={t_rise + t_high} t_ready={t_rise + t_high + t_drop}
.param t_fine={t_rise + t_high + t_drop + t_flat}
BCLK   0 clk i = (v(clk) > 1m || (time > {t_hold} && v(vdd) < {v_trip})) ? 1u : 0
CCLK   clk 0 1p
RCLK   clk 0 1T
BENV   env 0 v = v(clk) < 1m ? (time < 1u ? {e_hi} * time / 1u : time < {t_hold} ? {e_hi}
+              : {e_hi} * exp(-(time - {t_hold}) / {tau_coarse}))
+            : v(clk) * 1u < {t_rise} ? v(trip) + ({e_hi} - v(trip)) * v(clk) * 1u / {t_rise}
+            : v(clk) * 1u < {t_back} ? {e_hi}
+            : v(clk) * 1u < {t_ready} ? {e_hi} + ({top} * v(trip) - {e_hi}) * (v(clk) * 1u - {t_back}) / {t_drop}
+            : v(clk) * 1u < {t_fine} ? {top} * v(trip)
+            : {top} * v(trip) * exp(-(v(clk) * 1u - {t_fine}) / {tau_fine})
* EMF at the trip, from the coarse ramp and the count
BTRIP  trip 0 v = {e_hi} * exp(-max(time - v(clk) * 1u - {t_hold}, 0) / {tau_coarse})
BEMF   emf lb v = v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- pins ------------------------------------------------------------------
RMOD   mod 0 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
CATB   atb 0 50p

.csparam t_hold={t_hold}
.csparam t_end={t_end}
.csparam t_back={t_back}
.csparam t_ready={t_ready}
.csparam t_fine={t_fine}
.csparam s_fine={t_fine * 1e6}
.csparam v_trip={v_trip}

.control
save v(vdd) v(la) v(lb) v(env) v(clk) v(vbyp) v(xdut.vbr)

* ngspice lowers trtol to 1 for the XSPICE instances of the co-simulated
* controller, which takes 2.5 times as many time points. The controller's
* events are breakpoints of their own, so the usual value is kept.
set xtrtol=7

* The run ends once the rail has left regulation on the fine ramp.
stop when v(clk) > $&s_fine when v(vdd) < $&v_trip
tran 3n $&t_end 0 3n
let vant = abs(v(la) - v(lb))

* strong-field rail and its band
let t_a = t_hold - 3u
meas tran rail_strong avg v(vdd) from=t_a to=t_hold
let band = 0.98 * rail_strong
echo "rail_strong = $&rail_strong"

* coarse ramp, up to the trip
let t_half = -1
let t_coarse = -1
meas tran t_half when v(clk)=0.5 rise=1
if t_half > 0
  let t_trip = t_half - 0.5u
  meas tran t_coarse when v(vdd)=band fall=1 from=t_hold to=t_trip
end
if t_coarse > 0
  let t_coarse_us = t_coarse * 1e6
  echo "t_coarse_us = $&t_coarse_us"
  meas tran emf_coarse_v find v(env) at=t_coarse
  echo "emf_coarse_v = $&emf_coarse_v"

* fine ramp, once the rail is back in its band before the drop
  let t_drop0 = t_trip + t_back
  let rail_back = 0
  meas tran rail_back find v(vdd) at=t_drop0
  echo "rail_back = $&rail_back"
  let t_sens = -1
  if rail_back > band
    let t_ramp = t_trip + t_fine
    meas tran t_sens when v(vdd)=band fall=1 from=t_drop0
  end
  if t_sens > 0
    let t_sens_us = t_sens * 1e6
    let t_ramp_us = t_ramp * 1e6
    echo "t_sens_us = $&t_sens_us"
    echo "t_ramp_us = $&t_ramp_us"
    meas tran e_top find v(env) at=t_ramp
    echo "e_top = $&e_top"
    meas tran emf_sens_v find v(env) at=t_sens
    let t_lo = t_sens - 0.1u
    let t_hi = t_sens + 0.1u
    meas tran vant_sens_v max vant from=t_lo to=t_hi
    echo "emf_sens_v = $&emf_sens_v"
    echo "vant_sens_v = $&vant_sens_v"
  end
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
