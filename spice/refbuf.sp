.subckt refbuf ref_in ref vdd vss
Nin1n mid ref_in vss vss nmos_lvt l=20n nfin=2 $ small input load for the reference source
Nin1p mid ref_in vdd vdd pmos_lvt l=20n nfin=2 $ equal rise and fall with the nmos
Nout1n ref mid vss vss nmos_lvt l=20n nfin=6 $ 30 ps edge into about 4 fF
Nout1p ref mid vdd vdd pmos_lvt l=20n nfin=6 $ equal rise and fall with the nmos
Cmid mid vss {0.15f*wire}
.ends
