antenna_mod: antenna side modulated at twice the sensitivity EMF
* ----------------------------------------------------------------------------
* antenna_mod.sp    antenna side modulated at twice the sensitivity EMF
* ----------------------------------------------------------------------------
.include antenna.inc

.param vdd=2.0
.param emf=0.57
.option method=gear reltol=1e-3

* ---- field -----------------------------------------------------------------
VENV   env 0 pwl(0 0 1u 0 2u 1)
BEMF   emf lb v = {emf} * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- antenna side ----------------------------------------------------------
* The rail side is a 9.1 kohm load on VREG (220 uA near 2 V) and the 0.5 uA
* comparator bias.
XTANK  la lb 0 tf_tank
XRECT  la lb vbr 0 tf_rect
XMOD   la lb modh 0 tf_modulator
XLIM   la lb vbr vlim modh 0 tf_limiter
XRB    vbr vrect modh ibrb 0 tf_rblock
IBRB   vrect ibrb 0.5u
XSTORE vrect vreg vdd 0 tf_storage
RLOAD  vreg  0 9.1k

* ---- MOD path --------------------------------------------------------------
* The rail is a 1.2 V source and RDYH is tied to VRECT, so the shifter is
* ready from the start. MOD comes from the tag core at 423.75 kHz through
* 1 kohm, six subcarrier periods from 20 us.
VRAIL   vdd 0 1.2
VMODSRC modsrc 0 pulse(0 1.2 20u 5n 5n 1.175u 2.36u 6)
RMOD    modsrc mod 1k
XIN     mod 0 0 modi tcki tdii vdd 0 tf_inputs
XLSMOD  modi 0 vdd vrect vrect modls modlsb 0 tf_lvlshift
XMODDRV modls vrect vrect modh 0 tf_moddrv
CWMOD   modh 0 5f

.control
save v(la) v(lb) v(vbr) v(vrect) v(vlim) v(mod) @n.xrb.xsw.nsg13_hv_pmos[ids] @n.xrb.xsws.nsg13_hv_pmos[ids]
tran 2n 34u 0 2n
let vant = abs(v(la) - v(lb))

* blocking switch in steady conduction, before MOD
let lead = v(vbr) - v(vrect)
meas tran sep_v max lead from=14u to=20u
echo "sep_v = $&sep_v"

* modulation depth, the fifth period
meas tran amp_high max vant from=30.1u to=30.5u
meas tran amp_low  max vant from=31.3u to=31.7u
let dip_pct = (1 - amp_high / amp_low) * 100
echo "dip_pct = $&dip_pct"

* shunt drive through the same held half-period
meas tran drive_rise avg v(vlim) from=29.39u to=29.43u
meas tran drive_fall avg v(vlim) from=30.56u to=30.60u
let hold_mv = (drive_rise - drive_fall) * 1000
echo "hold_mv = $&hold_mv"

* switch current from VBR into VRECT while MOD is high, fifth period
* The model's ids is the magnitude of the channel current whichever way it
* flows, so the sign is taken from the voltage across the switch.
let channel = @n.xrb.xsw.nsg13_hv_pmos[ids] + @n.xrb.xsws.nsg13_hv_pmos[ids]
let bridge = channel * (2 * (lead gt 0) - 1)
meas tran mod_rise when v(mod)=0.6 rise=5
meas tran mod_fall when v(mod)=0.6 fall=5
meas tran switch_high avg bridge from=$&mod_rise to=$&mod_fall
let bridge_ua = switch_high * 1e6
echo "bridge_ua = $&bridge_ua"

* storage while modulating
meas tran vrect_min_v min v(vrect) from=20u to=34u
echo "vrect_min_v = $&vrect_min_v"

* storage drift over the burst, each level just before a rising MOD edge
meas tran vrect_first avg v(vrect) from=19.9u to=20u
meas tran vrect_last  avg v(vrect) from=31.7u to=31.8u
let vrect_fall_v = vrect_first - vrect_last
echo "vrect_fall_v = $&vrect_fall_v"
meas tran stress_v max vant
echo "stress_v = $&stress_v"
.endc
.end
