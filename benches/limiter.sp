limiter: leak at 2.0 V and clamp at 10 mA
* ----------------------------------------------------------------------------
* limiter.sp    limiter leak, onset and clamp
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

* ---- leak ------------------------------------------------------------------
* VBR and both pins at the hold voltage, so the shunt sees its full drain
* voltage as well as its drive.
VHOLD  hold 0 2.0
RHOLD  hold vleak 10
XLEAK  vleak vleak vleak vlim1 0 0 tf_limiter

* ---- clamp -----------------------------------------------------------------
* The antenna side alone, its EMF ramped from 1.2 V to 8 V, well past the
* point where the shunt carries 10 mA. The rail side is a 9.1 kohm load on
* VREG (220 uA near 2 V) and the 0.5 uA comparator bias.
VENV   env 0 pwl(0 0.15 1u 0.15 25u 1)
BEMF   emf lb v = 8 * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01
XTANK  la lb 0 tf_tank
XRECT  la lb vbr 0 tf_rect
XMOD   la lb 0 0 tf_modulator
XLIM   la lb vbr vlim2 0 0 tf_limiter
XRB    vbr vrect 0 ibrb 0 tf_rblock
IBRB   vrect ibrb 0.5u
XSTORE vrect vreg vdd 0 tf_storage
RRAIL  vdd 0 1meg
RLOAD  vreg  0 9.1k

.control
save i(vhold) v(vrect) v(vbr) v(la) v(lb) @n.xlim.xsa.nsg13_hv_nmos[ids] @n.xlim.xsb.nsg13_hv_nmos[ids]
tran 2n 25u 0 2n

* leak, from the transient so that no hold switch is left undecided
meas tran leak avg i(vhold) from=20u to=25u
let i_2v0_ua = -leak * 1e6
echo "i_2v0_ua = $&i_2v0_ua"

* shunt current
* The mean over a carrier period of the current that each shunt device
* takes from its own pin. The return through the other device is not
* counted, since it is the same current on its way back to the coil. The
* model's ids is the magnitude of the channel current, so its sign comes
* from the pin, which is the drain of each device.
let ia = @n.xlim.xsa.nsg13_hv_nmos[ids] * (2 * (v(la) gt 0) - 1)
let ib = @n.xlim.xsb.nsg13_hv_nmos[ids] * (2 * (v(lb) gt 0) - 1)
let ishunt = (ia + abs(ia) + ib + abs(ib)) / 2

* clamp, the largest VRECT in the first 0.5 us window whose mean shunt
* current passes 10 mA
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
if t_10ma > 0
  let t_hi = t_10ma + 0.5u
  meas tran vrect_10ma_v max v(vrect) from=t_10ma to=t_hi
  meas tran vbr_10ma_v max v(vbr) from=t_10ma to=t_hi
end

* onset, the hold voltage at 1 uA
dc vhold 1.5 3.0 2m
let ileak = -i(vhold)
meas dc onset_v when ileak=1u
.endc
.end
