* pair names a leaf cell that no netlist defines

.subckt pair a b vdd vss
Xleft a mid vdd vss leaf
Nbig a b vss vss nmos_slvt l=20n nfin=10
.ends

.subckt top in out vdd vss
Xp1 in out vdd vss pair
.ends
