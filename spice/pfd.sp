.subckt pfd ref div en up upb dn dnb lockwin vdd vss

* up flip-flop, set by ref
Nuparm1 uparm_mid rst vdd vdd pmos_lvt l=20n nfin=2 $ rearm blocked while reset is high
Nuparm2 uparm ref uparm_mid vdd pmos_lvt l=20n nfin=2 $ rearms only while ref is low, so a held ref gives no second pulse
Nupclr uparm rst vss vss nmos_lvt l=20n nfin=2 $ reset pulls the armed node low
Nupres upset uparm vdd vdd pmos_lvt l=20n nfin=4 $ restores upset while disarmed
Nupfire1 upset uparm upfire vss nmos_lvt l=20n nfin=2 $ fires on the ref edge when armed
Nupfire2 upfire ref vss vss nmos_lvt l=20n nfin=2 $ clocked foot

* dn flip-flop, set by div
Ndnarm1 dnarm_mid rst vdd vdd pmos_lvt l=20n nfin=2 $ as the up flip-flop
Ndnarm2 dnarm div dnarm_mid vdd pmos_lvt l=20n nfin=2 $ as the up flip-flop
Ndnclr dnarm rst vss vss nmos_lvt l=20n nfin=2 $ as the up flip-flop
Ndnres dnset dnarm vdd vdd pmos_lvt l=20n nfin=4 $ as the up flip-flop
Ndnfire1 dnset dnarm dnfire vss nmos_lvt l=20n nfin=2 $ as the up flip-flop
Ndnfire2 dnfire div vss vss nmos_lvt l=20n nfin=2 $ as the up flip-flop

* up outputs
* upset is active low, so up goes through a pass gate and one inverter to match the two inverters of upb.
Nuppassn uppass vdd upset vss nmos_lvt l=20n nfin=2 $ always on, stands in for one inverter delay
Nuppassp uppass vss upset vdd pmos_lvt l=20n nfin=2 $ always on, stands in for one inverter delay
Nupdrvn up uppass vss vss nmos_lvt l=20n nfin=2 $ drives one pump switch
Nupdrvp up uppass vdd vdd pmos_lvt l=20n nfin=2 $ drives one pump switch
Nupinvn upinv upset vss vss nmos_lvt l=20n nfin=1 $ first of two
Nupinvp upinv upset vdd vdd pmos_lvt l=20n nfin=1 $ first of two
Nupbdrvn upb upinv vss vss nmos_lvt l=20n nfin=2 $ same as the up driver
Nupbdrvp upb upinv vdd vdd pmos_lvt l=20n nfin=2 $ same as the up driver

* dn outputs
Ndnpassn dnpass vdd dnset vss nmos_lvt l=20n nfin=2 $ as the up side
Ndnpassp dnpass vss dnset vdd pmos_lvt l=20n nfin=2 $ as the up side
Ndndrvn dn dnpass vss vss nmos_lvt l=20n nfin=2 $ as the up side
Ndndrvp dn dnpass vdd vdd pmos_lvt l=20n nfin=2 $ as the up side
Ndninvn dninv dnset vss vss nmos_lvt l=20n nfin=1 $ as the up side
Ndninvp dninv dnset vdd vdd pmos_lvt l=20n nfin=1 $ as the up side
Ndnbdrvn dnb dninv vss vss nmos_lvt l=20n nfin=2 $ as the up side
Ndnbdrvp dnb dninv vdd vdd pmos_lvt l=20n nfin=2 $ as the up side

* reset and
Nboth1n both upset vss vss nmos_lvt l=20n nfin=2 $ nor of the active-low set nodes
Nboth2n both dnset vss vss nmos_lvt l=20n nfin=2 $ nor of the active-low set nodes
Nboth1p both_mid upset vdd vdd pmos_lvt l=20n nfin=4 $ stacked pull-up, twice the nmos
Nboth2p both dnset both_mid vdd pmos_lvt l=20n nfin=4 $ stacked pull-up, twice the nmos

* reset delay
* Most of the delay is Rdelay into a gate capacitance, which spreads with rscale alone; gate delays
* spread over twice as much from fast to slow and would push the pulse out of 40 to 80 ps.
* The devices of the reset loop have two to four fins so that doubled wire loads (wire = 2) keep the
* pulse inside that window too.
Ndelayn delay both vss vss nmos_lvt l=20n nfin=2 $ two fins keep the wire on delay a small share
Ndelayp delay both vdd vdd pmos_lvt l=20n nfin=2 $ two fins keep the wire on delay a small share
Rdelay delay delayrc {22k*rscale} $ with Ndelaycap, a reset pulse of about 50 ps at tt
Ndelaycap vss delayrc vss vss nmos_lvt l=20n nfin=8 $ gate capacitance, inverted while delayrc falls from vdd; eight fins keep the wire a small share

* reset, also held while en is low
Nrst1n rst_mid delayrc vss vss nmos_lvt l=20n nfin=4 $ stacked nand, drives four gates
Nrst2n rst en rst_mid vss nmos_lvt l=20n nfin=4 $ stacked nand, drives four gates
Nrst1p rst delayrc vdd vdd pmos_lvt l=20n nfin=4 $ drives four gates
Nrst2p rst en vdd vdd pmos_lvt l=20n nfin=4 $ drives four gates

* lock window sample clocks
Nrefd1n refd1 ref vss vss nmos_rvt l=20n nfin=1 $ slow stages to reach about 230 ps at tt in four
Nrefd1p refd1 ref vdd vdd pmos_rvt l=20n nfin=1 $ slow stages to reach about 230 ps at tt in four
Nrefd2n refd2 refd1 vss vss nmos_rvt l=20n nfin=1 $ as the first stage
Nrefd2p refd2 refd1 vdd vdd pmos_rvt l=20n nfin=1 $ as the first stage
Nrefd3n refd3 refd2 vss vss nmos_rvt l=20n nfin=1 $ as the first stage
Nrefd3p refd3 refd2 vdd vdd pmos_rvt l=20n nfin=1 $ as the first stage
Nrefd4n refsample refd3 vss vss nmos_lvt l=20n nfin=1 $ restores the edge
Nrefd4p refsample refd3 vdd vdd pmos_lvt l=20n nfin=1 $ restores the edge
Crefd1 refd1 vss {3.5f*cscale} $ with the rvt stages, 131 ps (fast) to 385 ps (slow) from ref to the sample
Crefd2 refd2 vss {3.5f*cscale} $ as Crefd1
Crefd3 refd3 vss {3.5f*cscale} $ as Crefd1
Ndivd1n divd1 div vss vss nmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd1p divd1 div vdd vdd pmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd2n divd2 divd1 vss vss nmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd2p divd2 divd1 vdd vdd pmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd3n divd3 divd2 vss vss nmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd3p divd3 divd2 vdd vdd pmos_rvt l=20n nfin=1 $ as the ref chain
Ndivd4n divsample divd3 vss vss nmos_lvt l=20n nfin=1 $ as the ref chain
Ndivd4p divsample divd3 vdd vdd pmos_lvt l=20n nfin=1 $ as the ref chain
Cdivd1 divd1 vss {3.5f*cscale} $ as the ref chain
Cdivd2 divd2 vss {3.5f*cscale} $ as the ref chain
Cdivd3 divd3 vss {3.5f*cscale} $ as the ref chain

* up sampler, tspc
* Sampling the active-low upset gives the true level of up at the last stage.
Nus1p1 us1_mid upset vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nus1p2 us1 refsample us1_mid vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nus1n us1 upset vss vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nus2p us2 refsample vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nus2n1 us2 us1 us2_mid vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nus2n2 us2_mid refsample vss vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nus3p upheld us2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nus3n1 upheld refsample us3_mid vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nus3n2 us3_mid us2 vss vss nmos_lvt l=20n nfin=1 $ minimum tspc

* dn sampler, tspc
Nds1p1 ds1_mid dnset vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nds1p2 ds1 divsample ds1_mid vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nds1n ds1 dnset vss vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nds2p ds2 divsample vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nds2n1 ds2 ds1 ds2_mid vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nds2n2 ds2_mid divsample vss vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nds3p dnheld ds2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum tspc
Nds3n1 dnheld divsample ds3_mid vss nmos_lvt l=20n nfin=1 $ minimum tspc
Nds3n2 ds3_mid ds2 vss vss nmos_lvt l=20n nfin=1 $ minimum tspc

* lockwin, or of the two samples
Nlw1n lockwinb upheld vss vss nmos_lvt l=20n nfin=1 $ minimum nor
Nlw2n lockwinb dnheld vss vss nmos_lvt l=20n nfin=1 $ minimum nor
Nlw1p lw_mid upheld vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, twice the nmos
Nlw2p lockwinb dnheld lw_mid vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, twice the nmos
Nlwoutn lockwin lockwinb vss vss nmos_lvt l=20n nfin=1 $ drives one logic input
Nlwoutp lockwin lockwinb vdd vdd pmos_lvt l=20n nfin=1 $ drives one logic input

* wire loads
Cuparm_mid uparm_mid vss {0.15f*wire}
Cuparm uparm vss {0.15f*wire}
Cupset upset vss {0.3f*wire}
Cupfire upfire vss {0.15f*wire}
Cdnarm_mid dnarm_mid vss {0.15f*wire}
Cdnarm dnarm vss {0.15f*wire}
Cdnset dnset vss {0.3f*wire}
Cdnfire dnfire vss {0.15f*wire}
Cuppass uppass vss {0.15f*wire}
Cupinv upinv vss {0.15f*wire}
Cdnpass dnpass vss {0.15f*wire}
Cdninv dninv vss {0.15f*wire}
Cboth both vss {0.15f*wire}
Cboth_mid both_mid vss {0.15f*wire}
Cdelay delay vss {0.15f*wire}
Cdelayrc delayrc vss {0.15f*wire}
Crst_mid rst_mid vss {0.15f*wire}
Crst rst vss {0.3f*wire}
Crefd1w refd1 vss {0.15f*wire}
Crefd2w refd2 vss {0.15f*wire}
Crefd3w refd3 vss {0.15f*wire}
Crefsample refsample vss {0.3f*wire}
Cdivd1w divd1 vss {0.15f*wire}
Cdivd2w divd2 vss {0.15f*wire}
Cdivd3w divd3 vss {0.15f*wire}
Cdivsample divsample vss {0.3f*wire}
Cus1_mid us1_mid vss {0.15f*wire}
Cus1 us1 vss {0.15f*wire}
Cus2 us2 vss {0.15f*wire}
Cus2_mid us2_mid vss {0.15f*wire}
Cus3_mid us3_mid vss {0.15f*wire}
Cupheld upheld vss {0.15f*wire}
Cds1_mid ds1_mid vss {0.15f*wire}
Cds1 ds1 vss {0.15f*wire}
Cds2 ds2 vss {0.15f*wire}
Cds2_mid ds2_mid vss {0.15f*wire}
Cds3_mid ds3_mid vss {0.15f*wire}
Cdnheld dnheld vss {0.15f*wire}
Clw_mid lw_mid vss {0.15f*wire}
Clockwinb lockwinb vss {0.15f*wire}
.ends
