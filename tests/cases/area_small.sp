* three pairs of two leaf cells each; 57 fins, 15 transistors, 1.509 pF drawn, 0.9 fF of wire load, 2 kohm

.subckt leaf a b vdd vss fins=1 c=1f
Nn1 a b vss vss nmos_rvt l=20n nfin={fins}
Np1 a b vdd vdd pmos_rvt l=20n nfin=3
Cload a vss {c*cscale}
Cwire a vss {0.15f*wire}
.ends leaf

.subckt pair a b vdd vss
Xleft a mid vdd vss leaf fins=2 c=2f
Xright mid b vdd vss leaf
Nbig a b vss vss nmos_slvt l=20n $ nfin=99 is a comment
+ nfin = 10
.ends

.subckt top in out vdd vss
Xp1 in n1 vdd vss pair
Xp2 n1 n2 vdd vss pair
Xp3 n2 out vdd vss pair
Cfilter n2 vss {1.5p*cscale}
Rseries in n1 {2k*rscale}
.ends top
