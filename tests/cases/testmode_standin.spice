* ----------------------------------------------------------------------------
* testmode_standin.spice    test bus offset from the reference by a set step
* ----------------------------------------------------------------------------
* The bus is off by a further 20 mV until standin_until.
.param standin_until=0
.subckt tagfront LA LB MOD TCK TDI VBYP VDD ATB VSS
VREFS VREF VSS 1.2
BATB  ATB VSS v = v(VREF) + {offset} + (time < standin_until ? 20m : 0)
VTEST TEST VSS 1.2
VSEL0 SEL0 VSS 1.2
RPAD  VBYP VSS 125k
RLA   LA VSS 1meg
RLB   LB VSS 1meg
RVDD  VDD VSS 1meg
RMOD  MOD VSS 1meg
RTCK  TCK VSS 1meg
RTDI  TDI VSS 1meg
.ends tagfront
