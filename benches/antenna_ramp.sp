antenna_ramp: field at which the shunt carries 1 mA and 10 mA
* ----------------------------------------------------------------------------
* antenna_ramp.sp    field at which the shunt carries 1 mA and 10 mA
* ----------------------------------------------------------------------------
.include antenna.inc

.param vdd=2.0
.option method=gear reltol=1e-3

* ---- field -----------------------------------------------------------------
* The EMF holds 0.8 V for 4 us, past the start-up of C_store, and then ramps
* to 8 V over 21 us, through the onset and well past the 10 mA field.
VENV   env 0 pwl(0 0.1 4u 0.1 25u 1)
BEMF   emf lb v = 8 * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- antenna side ----------------------------------------------------------
XTANK  la lb 0 tf_tank
XRECT  la lb vbr 0 tf_rect
XMOD   la lb 0 0 tf_modulator
XLIM   la lb vbr vlim 0 0 tf_limiter
XRB    vbr vrect 0 ibrb 0 tf_rblock
IBRB   vrect ibrb 0.5u
XSTORE vrect vreg vdd 0 tf_storage
RRAIL  vdd 0 1meg
RLOAD  vreg  0 9.1k

.control
save v(env) v(la) v(lb) @n.xlim.xsa.nsg13_hv_nmos[ids] @n.xlim.xsb.nsg13_hv_nmos[ids]
tran 2n 25u 0 2n

* shunt current, each device's current from its own pin
* The model's ids is a magnitude, so the sign comes from the pin.
let ia = @n.xlim.xsa.nsg13_hv_nmos[ids] * (2 * (v(la) gt 0) - 1)
let ib = @n.xlim.xsb.nsg13_hv_nmos[ids] * (2 * (v(lb) gt 0) - 1)
let ishunt = (ia + abs(ia) + ib + abs(ib)) / 2

* EMF in the first 0.5 us windows whose mean shunt current passes 1 mA and 10 mA
let t_1ma = -1
let t_10ma = -1
let start = 4u
while start < 24.5u
  let stop = start + 0.5u
  meas tran ishunt_avg avg ishunt from=start to=stop
  if ishunt_avg > 1m
    if t_1ma < 0
      let t_1ma = start
    end
  end
  if ishunt_avg > 10m
    if t_10ma < 0
      let t_10ma = start
    end
  end
  let start = stop
end
if t_1ma > 0
  let t_hi = t_1ma + 0.5u
  meas tran env_1ma avg v(env) from=t_1ma to=t_hi
  let emf_1ma_v = 8 * env_1ma
  echo "emf_1ma_v = $&emf_1ma_v"
end
if t_10ma > 0
  let t_hi = t_10ma + 0.5u
  meas tran env_10ma avg v(env) from=t_10ma to=t_hi
  let emf_10ma_v = 8 * env_10ma
  echo "emf_10ma_v = $&emf_10ma_v"
end
.endc
.end
