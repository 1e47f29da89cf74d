* a subcircuit cut off before its .ends

.subckt top a b vdd vss
Nn1 a b vss vss nmos_rvt l=20n nfin=2
Np1 a b vdd vdd pmos_rvt l=20n nfin=2
