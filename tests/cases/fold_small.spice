* two resistor segments with their bodies, as Magic extracts them
.subckt small A B MID VSS
X0 A MID VSS rppd l=10u w=0.5u
X1 MID B VSS rppd l=10u w=0.5u
X2 B A VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 A B 5f
Cw1 A VSS 4f
Cw2 net_1_0 VSS 3f
Cw3 net_1_0 net_2_0 1.4f
Cw4 net_1_0 A 2f
Cw5 net_2_0 VSS 3f
Cw6 net_2_0 B 3f
Cw7 net_2_0 A 0.5f
Cw8 MID B 1f
Rfloat0 net_1_0 0 1e15
Rfloat1 net_2_0 0 1e15
.ends small
