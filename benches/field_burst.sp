field_burst: field burst at twice the sensitivity EMF
* ----------------------------------------------------------------------------
* field_burst.sp    field burst at twice the sensitivity EMF
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.param emf=0.5
* A gmin of 1e-11 gets the burst past a time step that stalled in a group A
* npn of the bandgap at 5.8 us at tt. The trapezoidal method keeps the tank's
* amplitude, which gear damps numerically, and takes 30 % less time.
.option method=trap reltol=1e-3 abstol=1e-10 gmin=1e-11

* ---- reader field ----------------------------------------------------------
* The field comes on at 1 us with a 1 us edge, goes off at 55 us for a 10 us
* gap, and returns at 65 us. The run ends 35 us later, because the rail
* comes back only after a whole new start-up.
VENV   env 0 pwl(0 0 1u 0 2u 1 55u 1 56u 0 65u 0 66u 1)
BEMF   emf lb v = {emf} * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- pins ------------------------------------------------------------------
* MOD comes from the tag core at 423.75 kHz through 1 kohm, ten subcarrier
* periods from 30 us.
VMODSRC modsrc 0 pulse(0 {vio} 30u 5n 5n 1.175u 2.36u 10)
RMOD    modsrc mod 1k
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
CATB   atb 0 50p

.control
save v(vdd) v(la) v(lb) v(vbyp) v(xdut.vbr) v(xdut.vref) v(xdut.bgokh)
save @n.xdut.xrb.xsw.nsg13_hv_pmos[ids] @n.xdut.xrb.xsws.nsg13_hv_pmos[ids]

* ngspice lowers trtol to 1 for the XSPICE instances of the co-simulated
* controller, which takes 2.5 times as many time points. The controller's
* events are breakpoints of their own, so the usual value is kept.
set xtrtol=7
tran 2n 100u 0 2n
let vant = abs(v(la) - v(lb))

* start-up
* A time is only taken when the rail stays in its band to the end of the
* window, so a rail still moving at 30 us gives no figure.
meas tran rail_final avg v(vdd) from=27u to=30u
let dev = abs(v(vdd) - rail_final)
let band = 0.02 * rail_final
meas tran dev_settled max dev from=27u to=30u
let t_in = -1
if dev_settled < band
  meas tran t_in when dev=band fall=last from=1u to=30u
end
if t_in > 0
  let t_settle_us = (t_in - 1u) * 1e6
  echo "t_settle_us = $&t_settle_us"
end

* start-up stages
* Each stage is timed from the end of the one before it, and the first from
* the field's edge at 1 us: VRECT past 1.6 V, VREF within 1 % of its value
* before MOD starts, BGOKH past half of VRECT, and the rail within 2 %.
let t_vrect = -1
let t_vref = -1
let t_flag = -1
meas tran t_vrect when v(vbyp)=1.6 rise=1
meas tran vref_final avg v(xdut.vref) from=27u to=30u
let vref_dev = abs(v(xdut.vref) - vref_final)
let vref_band = 0.01 * vref_final
meas tran vref_settled max vref_dev from=27u to=30u
if vref_settled < vref_band
  meas tran t_vref when vref_dev=vref_band fall=last from=1u to=30u
end
let flag = v(xdut.bgokh) - v(vbyp) / 2
if t_vrect > 0
  let store_us = (t_vrect - 1u) * 1e6
  echo "store_us = $&store_us"
  meas tran t_flag when flag=0 rise=1 from=t_vrect
  if t_vref > 0
    let bandgap_us = (t_vref - t_vrect) * 1e6
    echo "bandgap_us = $&bandgap_us"
    if t_flag > 0
      let flag_us = (t_flag - t_vref) * 1e6
      echo "flag_us = $&flag_us"
      if t_in > 0
        let regulator_us = (t_in - t_flag) * 1e6
        echo "regulator_us = $&regulator_us"
      end
    end
  end
end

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
if t_in > 0
  meas tran run_err max rail_error from=t_in to=55u
  let rail_err_mv = run_err * 1000
  echo "rail_err_mv = $&rail_err_mv"
end

* bridge current into VRECT while MOD is high
* The channel current of both parts of the blocking switch, from VBR to VRECT, from the
* ninth rising edge of MOD to its falling edge. The model's ids is the
* magnitude of the channel current, so the sign comes from the voltage
* across the switch.
let lead = v(xdut.vbr) - v(vbyp)
let channel = @n.xdut.xrb.xsw.nsg13_hv_pmos[ids] + @n.xdut.xrb.xsws.nsg13_hv_pmos[ids]
let bridge = channel * (2 * (lead gt 0) - 1)
meas tran bridge_high avg bridge from=48.88u to=50.055u
let bridge_ua = bridge_high * 1e6
echo "bridge_ua = $&bridge_ua"

* bridge node over VRECT in steady conduction, before MOD starts
if t_in > 0
  meas tran over_max max lead from=t_in to=30u
  let vbr_over_v = over_max
  echo "vbr_over_v = $&vbr_over_v"
end

* field gap
meas tran amp_before max vant from=54u to=55u
meas tran amp_gap max vant from=57u to=57.2u
let gap_ring_pct = amp_gap / amp_before * 100
echo "gap_ring_pct = $&gap_ring_pct"

* return of the field
* Both figures need the rail back in its band over the last 5 us, and the
* time back is counted from the start of the returning edge.
meas tran dev_end max dev from=95u to=100u
let t_back = -1
if dev_end < band
  meas tran t_back when dev=band fall=last from=65u to=100u
  if t_back > 0
    let return_us = (t_back - 65u) * 1e6
    echo "return_us = $&return_us"
  end
  meas tran return_peak_v max v(vdd) from=65u to=100u
  echo "return_peak_v = $&return_peak_v"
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
