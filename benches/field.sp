field: whole front end in the reader field
* ----------------------------------------------------------------------------
* field.sp    whole front end in the reader field
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.param emf=0.6
.param ramp=1
.option method=gear reltol=1e-3 abstol=1e-10

* ---- reader field ----------------------------------------------------------
* The EMF is the envelope times the carrier, in series with the coil. Run 1
* holds a third of the full EMF for 20 us, so that the circuit has started in
* dropout, then ramps slowly through the sensitivity EMF. Starting the ramp
* from zero would add the start-up time to the sensitivity. Run 2 switches
* the field on with 1 us edges, modulates, and ends in a 10 us gap.
VSLOW  envslow 0 pwl(0 0 1u 0.33 20u 0.33 60u 1 65u 1)
VFAST  envfast 0 pwl(0 0 1u 0 2u 1 55u 1 56u 0 65u 0 66u 1)
BEMF   emf lb v = {emf} * ({ramp} * v(envslow) + (1 - {ramp}) * v(envfast)) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- pins ------------------------------------------------------------------
* MOD comes from the tag core at 423.75 kHz through 1 kohm, in run 2 only.
VMODSRC modsrc 0 pulse(0 {vio} {30u + 100u * ramp} 5n 5n 1.175u 2.36u 10)
RMOD    modsrc mod 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
CATB   atb 0 50p

.control
save v(vdd) v(la) v(lb) v(emf) v(vbyp) v(xdut.vbr) v(mod) v(xdut.xrb.swd)

* ---- run 1: slow ramp ------------------------------------------------------
tran 4n 65u 0 4n
let vant = abs(v(la) - v(lb))
let vemf = abs(v(emf) - v(lb))
meas tran rail_strong avg v(vdd) from=62u to=65u
let rail_band = 0.98 * rail_strong
let t_sens = -1
meas tran t_sens when v(vdd)=rail_band rise=last
let t_lo = t_sens - 0.1u
let t_hi = t_sens + 0.1u
meas tran vant_sens_v max vant from=t_lo to=t_hi
meas tran emf_sens_v max vemf from=t_lo to=t_hi
meas tran stress1 max v(xdut.vbr)
meas tran stress1b max vant
let stress_v = stress1
if stress1b > stress_v
  let stress_v = stress1b
end
set stress_first = "$&stress_v"

* The second run needs the sensitivity EMF, so it is left out when the
* first run found none, and its figures are then missing.
if t_sens > 0
* ---- run 2: field on at twice the sensitivity EMF ----------------------------
let emf_run2 = 2 * emf_sens_v
alterparam emf = $&emf_run2
alterparam ramp = 0
reset
tran 2n 63u 0 2n
let vant = abs(v(la) - v(lb))

* start-up
meas tran rail_final avg v(vdd) from=27u to=30u
let dev = abs(v(vdd) - rail_final)
let band = 0.02 * rail_final
meas tran t_in when dev=band fall=last from=1u to=30u
let t_settle_us = (t_in - 1u) * 1e6
echo "t_settle_us = $&t_settle_us"

* ripple, unmodulated
meas tran ripple_max max v(vdd) from=27u to=30u
meas tran ripple_min min v(vdd) from=27u to=30u
let ripple_mv = (ripple_max - ripple_min) * 1000
echo "ripple_mv = $&ripple_mv"

* modulation depth, late in the burst
meas tran amp_high max vant from=49.6u to=50.0u
meas tran amp_low  max vant from=50.8u to=51.2u
let dip_pct = (1 - amp_high / amp_low) * 100
echo "dip_pct = $&dip_pct"

* rail while modulating, and from the end of start-up
let rail_error = abs(v(vdd) - 1.2)
meas tran mod_err max rail_error from=30u to=55u
let mod_rail_err_mv = mod_err * 1000
echo "mod_rail_err_mv = $&mod_rail_err_mv"
meas tran run_err max rail_error from=t_in to=55u
let rail_err_mv = run_err * 1000
echo "rail_err_mv = $&rail_err_mv"

* bridge current into VRECT while MOD is high
* The switch strap in tf_rblock is 2.3 ohm at the typical corner. The sign
* is exact at every corner, the size within the strap's spread.
let bridge = (v(xdut.xrb.swd) - v(vbyp)) / 2.3
meas tran bridge_high avg bridge from=49.0u to=50.0u
let bridge_ua = bridge_high * 1e6
echo "bridge_ua = $&bridge_ua"

* field gap
meas tran amp_before max vant from=54u to=55u
meas tran amp_gap max vant from=57u to=57.2u
let gap_ring_pct = amp_gap / amp_before * 100
echo "gap_ring_pct = $&gap_ring_pct"

* device stress
let stress_v = $stress_first
meas tran stress2 max v(xdut.vbr)
meas tran stress2b max vant
meas tran stress2c max v(vbyp)
if stress2 > stress_v
  let stress_v = stress2
end
if stress2b > stress_v
  let stress_v = stress2b
end
if stress2c > stress_v
  let stress_v = stress2c
end
end
echo "stress_v = $&stress_v"
.endc
.end
