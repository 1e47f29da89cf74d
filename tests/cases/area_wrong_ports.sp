* an instance with one node fewer than its subcircuit has ports

.subckt leaf a b vdd vss
Nn1 a b vss vss nmos_rvt l=20n nfin=2
.ends

.subckt top in out vdd vss
Xleaf in vdd vss leaf
.ends
