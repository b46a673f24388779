field_strong: bridge stress with the limiter at 10 mA
* ----------------------------------------------------------------------------
* field_strong.sp    bridge stress with the limiter at 10 mA
* ----------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/tf_limiter.spice
.include ../cells/tf_tank.spice
.include ../cells/tf_rect.spice
.include ../cells/tf_modulator.spice
.include ../cells/tf_rblock.spice
.include ../cells/tf_storage.spice

.param vdd=2.0
.option method=gear reltol=1e-3

* ---- field -----------------------------------------------------------------
* The EMF ramps from 1.2 V to 8 V, well past the point where the limiter
* sinks 10 mA. The antenna side alone is simulated. The rail side is a
* 9.1 kohm load on VREG (220 uA near 2 V) and a 0.5 uA bias into the
* blocking comparator.
VENV   env 0 pwl(0 0.15 1u 0.15 25u 1)
BEMF   emf lb v = 8 * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01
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
save v(la) v(lb) v(vbr) v(vrect) @n.xlim.xsa.nsg13_hv_nmos[ids] @n.xlim.xsb.nsg13_hv_nmos[ids]
tran 2n 25u 0 2n

* shunt current, each device's current from its own pin
* The model's ids is a magnitude, so the sign comes from the pin.
let ia = @n.xlim.xsa.nsg13_hv_nmos[ids] * (2 * (v(la) gt 0) - 1)
let ib = @n.xlim.xsb.nsg13_hv_nmos[ids] * (2 * (v(lb) gt 0) - 1)
let ishunt = (ia + abs(ia) + ib + abs(ib)) / 2

* first 0.5 us window whose mean shunt current passes 10 mA
let t_10ma = -1
let start = 2u
while start < 24.5u
  let stop = start + 0.5u
  meas tran ishunt_avg avg ishunt from=start to=stop
  if ishunt_avg > 10m
    if t_10ma < 0
      let t_10ma = start
    end
  end
  let start = stop
end

* bridge stress in that window
if t_10ma > 0
  let t_hi = t_10ma + 0.5u
  let vdiff = abs(v(la) - v(lb))
  meas tran gate_v max vdiff from=t_10ma to=t_hi
  meas tran vbr_v max v(vbr) from=t_10ma to=t_hi
  let low_a = -v(la)
  let low_b = -v(lb)
  meas tran under_a max low_a from=t_10ma to=t_hi
  meas tran under_b max low_b from=t_10ma to=t_hi
  let below_v = under_a
  if under_b > below_v
    let below_v = under_b
  end
  echo "below_v = $&below_v"
  meas tran stress_v max vdiff
end
.endc
.end
