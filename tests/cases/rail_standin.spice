* ----------------------------------------------------------------------------
* rail_standin.spice    rail with set errors before and after the load step
* ----------------------------------------------------------------------------
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
BRAIL VDD VSS v = time < {tload + 0.5u} ? 1.2 + {first} : 1.2 + {second}
RPAD  VBYP VSS 100k
.ends tagfront
