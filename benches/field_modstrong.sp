field_modstrong: whole front end modulated in the 10 mA field
* ----------------------------------------------------------------------------
* field_modstrong.sp    whole front end modulated in the 10 mA field
* ----------------------------------------------------------------------------
.include tagfront.inc

.param vdd=2.0 vio=1.2
.param emf=5.3
.option method=trap reltol=1e-3 abstol=1e-10 gmin=1e-11

* ---- reader field ----------------------------------------------------------
* The field comes on at 1 us with a 1 us edge, at the EMF in which the
* shunt sinks 10 mA (field.py takes it from the antenna-side ramp).
VENV   env 0 pwl(0 0 1u 0 2u 1)
BEMF   emf lb v = {emf} * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- pins ------------------------------------------------------------------
* MOD comes from the tag core at 423.75 kHz through 50 ohm, ten subcarrier
* periods from 30 us.
VMODSRC modsrc 0 pulse(0 {vio} 30u 5n 5n 1.175u 2.36u 10)
RMOD    modsrc mod 50
XDUT   la lb mod tck tdi vbyp vdd atb 0 tagfront
RLOAD  vdd 0 6k
CATB   atb 0 50p

.control
save v(vdd) v(vbyp) v(la) v(lb) v(xdut.vbr)
set xtrtol=7
tran 2n 54u 0 2n
let vant = abs(v(la) - v(lb))

* rail settled before MOD
* The modulation figures are printed only when the rail has stayed within
* 2 % of its level over the 3 us before the first MOD edge.
meas tran rail_final avg v(vdd) from=27u to=30u
let dev = abs(v(vdd) - rail_final)
meas tran dev_settled max dev from=27u to=30u
if dev_settled < 0.02 * rail_final
  let rail_error = abs(v(vdd) - 1.2)
  meas tran mod_err max rail_error from=30u to=54u
  let rail_err_mv = mod_err * 1000
  echo "rail_err_mv = $&rail_err_mv"

  * last three periods, where the modulation is periodic
  meas tran late_err max rail_error from=46.52u to=53.6u
  let late_err_mv = late_err * 1000
  echo "late_err_mv = $&late_err_mv"

  meas tran vrect_max_v max v(vbyp) from=30u to=54u
  echo "vrect_max_v = $&vrect_max_v"
  meas tran vrect_min_v min v(vbyp) from=30u to=54u
  echo "vrect_min_v = $&vrect_min_v"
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
