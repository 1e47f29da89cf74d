* a capacitor whose value cannot be read

.subckt top a b vdd vss
Nn1 a b vss vss nmos_rvt l=20n nfin=2
Cload a vss {2.2f*}
.ends
