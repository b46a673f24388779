* ----------------------------------------------------------------------------
* bg_line_standin.spice    reference with a set supply gain
* ----------------------------------------------------------------------------
* VREF moves by {gain} times VRECT above its trough, after 10 us at rest.
.subckt tf_bandgap VRECT VREF VPTAT IBEA IBPOR IBRB IBBUF VSS
BREF  VREF  VSS v = '({level} + {gain}*(v(vrect) - min({vdd}, 2.85)))*min(max((time - 10u)/1u, 0), 1)'
RPT   VPTAT VSS 1meg
.ends tf_bandgap
