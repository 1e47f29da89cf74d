.subckt pump up upb dn dnb nbias pbias vctrl vdd vss

* sink, up pulls vctrl down
Nsinka sink_mid nbias vss vss nmos_lvt l=20n nfin=5 $ half the pump current, 2.5 bias units
Nsinkb sink_top nbias sink_mid vss nmos_lvt l=20n nfin=5 $ stacked like the bias unit
Nsinktrim sink_top ngate vss vss nmos_slvt l=20n nfin=10 $ other half, set by the balance amplifier, slvt keeps ngate low enough for its output
Nupon vctrl up sink_top vss nmos_slvt l=20n nfin=5 $ five replica switches
Nupoff dump upb sink_top vss nmos_slvt l=20n nfin=5 $ same as the on switch

* source, dn pushes vctrl up
Nsourcea source_mid pbias vdd vdd pmos_lvt l=20n nfin=10 $ five bias units for 25 uA
Nsourceb source_top pbias source_mid vdd pmos_lvt l=20n nfin=10 $ stacked like the bias unit
Ndnon vctrl dnb source_top vdd pmos_slvt l=20n nfin=5 $ five replica switches, slvt for drain headroom to source_top at the top of the window
Ndnoff dump dn source_top vdd pmos_slvt l=20n nfin=5 $ same as the on switch

* replica at vctrl, one fifth of the pump
Nrsinka rsink_mid nbias vss vss nmos_lvt l=20n nfin=1 $ one fifth of the pump sink
Nrsinkb rsink_top nbias rsink_mid vss nmos_lvt l=20n nfin=1 $ stacked like the pump sink
Nrsinktrim rsink_top ngate vss vss nmos_slvt l=20n nfin=2 $ one fifth of the pump trim
Nrnsw replica vdd rsink_top vss nmos_slvt l=20n nfin=1 $ one fifth of a pump switch
Nrpsw replica vss rsource_top vdd pmos_slvt l=20n nfin=1 $ one fifth of a pump switch
Nrsourcea rsource_mid pbias vdd vdd pmos_lvt l=20n nfin=2 $ one bias unit
Nrsourceb rsource_top pbias rsource_mid vdd pmos_lvt l=20n nfin=2 $ stacked like the bias unit

* balance amplifier
* It moves ngate until the replica sits at vctrl, so the sink matches the source at the present vctrl.
Nbtaila btail_mid pbias vdd vdd pmos_lvt l=20n nfin=2 $ one bias unit, about 5 uA
Nbtailb btail pbias btail_mid vdd pmos_lvt l=20n nfin=2 $ stacked like the unit
Nbina bmirror replica btail vdd pmos_slvt l=20n nfin=4 $ slvt keeps the tail in saturation at the top of the window
Nbinb ngate vctrl btail vdd pmos_slvt l=20n nfin=4 $ matches the other input
Nbmira bmirror bmirror vss vss nmos_slvt l=20n nfin=4 $ slvt leaves the inputs headroom at the bottom of the window
Nbmirb ngate bmirror vss vss nmos_slvt l=20n nfin=4 $ matches the diode
Cmiller ngate replica {50f*cscale} $ dominant pole of the balance loop, well below the replica node's

* dump follower
Nftaila ftail_mid pbias vdd vdd pmos_lvt l=20n nfin=2 $ one bias unit, about 5 uA
Nftailb ftail pbias ftail_mid vdd pmos_lvt l=20n nfin=2 $ stacked like the unit
Nfina fmirror vctrl ftail vdd pmos_slvt l=20n nfin=4 $ slvt keeps the tail in saturation at the top of the window
Nfinb dump dump ftail vdd pmos_slvt l=20n nfin=4 $ matches the other input
Nfmira fmirror fmirror vss vss nmos_slvt l=20n nfin=4 $ slvt leaves the inputs headroom at the bottom of the window
Nfmirb dump fmirror vss vss nmos_slvt l=20n nfin=4 $ matches the diode
Cdump dump vss {200f*cscale} $ holds dump while the off branch switches, faster than the follower

* wire loads
Csink_mid sink_mid vss {0.15f*wire}
Csink_top sink_top vss {0.15f*wire}
Csource_mid source_mid vss {0.15f*wire}
Csource_top source_top vss {0.15f*wire}
Crsink_mid rsink_mid vss {0.15f*wire}
Crsink_top rsink_top vss {0.15f*wire}
Crsource_mid rsource_mid vss {0.15f*wire}
Crsource_top rsource_top vss {0.15f*wire}
Creplica replica vss {0.15f*wire}
Cngate ngate vss {0.3f*wire}
Cbtail_mid btail_mid vss {0.15f*wire}
Cbtail btail vss {0.15f*wire}
Cbmirror bmirror vss {0.15f*wire}
Cftail_mid ftail_mid vss {0.15f*wire}
Cftail ftail vss {0.15f*wire}
Cfmirror fmirror vss {0.15f*wire}
.ends
