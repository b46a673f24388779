antenna_step: field step and envelope steps on the antenna side
* ----------------------------------------------------------------------------
* antenna_step.sp    field step and envelope steps on the antenna side
* ----------------------------------------------------------------------------
.include antenna.inc

.param vdd=2.0
.param emf=4.0
* At reltol=1e-3 the carrier mean of the shunt current wanders by about 2 %
* of a 1 mA step, which the ringing figure reads as a second peak.
.option method=gear reltol=1e-4

* ---- field -----------------------------------------------------------------
* From zero to the field with a 1 us edge at 1 us, then envelope steps of
* +10 % at 10 us and -10 % at 22 us, each undone 6 us later, with 0.1 us
* edges. MOD runs for four subcarrier periods from 34 us.
VENV   env 0 pwl(0 0 1u 0 2u 1 10u 1 10.1u 1.1 16u 1.1 16.1u 1 22u 1 22.1u 0.9 28u 0.9 28.1u 1)
BEMF   emf lb v = {emf} * v(env) * sin(2 * pi * 13.56e6 * time)
LCOIL  emf coil 3.2u
RCOIL  coil la 4.01

* ---- antenna side ----------------------------------------------------------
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
* ready from the start.
VRAIL   vdd 0 1.2
VMODSRC modsrc 0 pulse(0 1.2 34u 5n 5n 1.175u 2.36u 4)
RMOD    modsrc mod 1k
XIN     mod 0 0 modi tcki tdii vdd 0 tf_inputs
XLSMOD  modi 0 vdd vrect vrect modls modlsb 0 tf_lvlshift
XMODDRV modls vrect vrect modh 0 tf_moddrv
CWMOD   modh 0 5f

.control
save v(vbr) v(vrect) v(la) v(lb) @n.xlim.xsa.nsg13_hv_nmos[ids] @n.xlim.xsb.nsg13_hv_nmos[ids]
tran 2n 46u 0 2n

* instantaneous peaks
meas tran step_peak_v max v(vbr) from=1u to=10u
echo "step_peak_v = $&step_peak_v"
meas tran edge_peak_v max v(vbr) from=34u to=46u
echo "edge_peak_v = $&edge_peak_v"
meas tran edge_vrect_min_v min v(vrect) from=34u to=46u
echo "edge_vrect_min_v = $&edge_vrect_min_v"
let vant = abs(v(la) - v(lb))
meas tran stress_v max vant
echo "stress_v = $&stress_v"

* shunt current, each device's current from its own pin
* The model's ids is a magnitude, so the sign comes from the pin.
let ia = @n.xlim.xsa.nsg13_hv_nmos[ids] * (2 * (v(la) gt 0) - 1)
let ib = @n.xlim.xsb.nsg13_hv_nmos[ids] * (2 * (v(lb) gt 0) - 1)
let ishunt = (ia + abs(ia) + ib + abs(ib)) / 2

* The envelope analysis needs a uniform grid.
linearize v(vbr) v(vrect) ishunt
set wr_singlescale
set wr_vecnames
wrdata envelope.txt v(vbr) v(vrect) ishunt
.endc
.end
