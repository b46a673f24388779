bg_line: reference through the modulation sawtooth on VRECT
* ----------------------------------------------------------------------------
* bg_line.sp    VREF excursion through the VRECT sawtooth
* ----------------------------------------------------------------------------
.param vdd=2.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../cells/tf_bandgap.spice

* ---- sawtooth supply -------------------------------------------------------
* The supply ramps in 5 us and the bandgap settles until 40 us. Eight periods
* of 0.32 V follow, then eight of 0.65 V, with the step at a trough. The
* trough sits at vdd, lowered so that the peak stays within 3.5 V. Each
* period starts at its trough, so the supply never steps.
.param period = 2.36u
.param tstart = 40u
.param tstep  = '40u + 8*2.36u'
.param tstop  = '40u + 16*2.36u'
.param trough = 'min(vdd, 2.85)'
BSAW  SUP   0     v = 'min(time/5u, 1)*trough + (time < tstep ? 0.32 : 0.65) * (1 - abs(2*(max(time - tstart, 0)/period - floor(max(time - tstart, 0)/period)) - 1))'
RSUP  SUP   VRECT 10

* ---- device under test and receivers ---------------------------------------
XBG   VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF 0 tf_bandgap
CREF  VREF  0     500f
XREA  IBEA  IBEA  0 0 sg13_hv_nmos w=2u l=2u
XRBF  IBBUF IBBUF 0 0 sg13_hv_nmos w=2u l=2u
XRPR  IBPOR IBPOR 0 0 sg13_hv_nmos w=1u l=2u
XRRB  IBRB  IBRB  0 0 sg13_hv_nmos w=1u l=2u

.option method=gear reltol=1e-4
.save v(vref) v(vrect)

.control
tran 5n 77.8u
let vref_rest = -1
let low_max = -1
let low_min = -1
let high_max = -1
let high_min = -1
* A reference that never started reads as missing, not as a quiet supply.
meas tran vref_rest avg v(vref) from=36u to=40u
meas tran low_max  max v(vref) from=40u to=58.88u
meas tran low_min  min v(vref) from=40u to=58.88u
meas tran high_max max v(vref) from=58.88u to=77.76u
meas tran high_min min v(vref) from=58.88u to=77.76u
if vref_rest < 0.6 | low_max < 0 | low_min < 0 | high_max < 0 | high_min < 0
  echo "measures_missing = 1"
else
  let low_mv = 1000*(low_max - low_min)
  let high_mv = 1000*(high_max - high_min)
  let up = high_max - vref_rest
  let down = vref_rest - high_min
  if low_max - vref_rest > up
    let up = low_max - vref_rest
  end
  if vref_rest - low_min > down
    let down = vref_rest - low_min
  end
  let excursion_mv = up*1000
  if down > up
    let excursion_mv = down*1000
  end
  echo "low_pp_mv = $&low_mv"
  echo "high_pp_mv = $&high_mv"
  echo "excursion_mv = $&excursion_mv"
end
.endc
.end
