.subckt bias en nbias pbias vhold_en vhold vdd vss

* enable
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ light load, only two gates
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ light load, only two gates
Noffn nbias enb vss vss nmos_lvt l=20n nfin=1 $ holds nbias at ground while off
Noffp pbias en vdd vdd pmos_lvt l=20n nfin=1 $ holds pbias at vdd while off

* beta multiplier
Nnref1a nbias nbias nref1 vss nmos_lvt l=20n nfin=2 $ unit nmos, about 5 uA
Nnref1b nref1 nbias vss vss nmos_lvt l=20n nfin=2 $ stacked for output resistance
Nnref2a pbias nbias nref2 vss nmos_lvt l=20n nfin=16 $ eight times the unit sets the ptat drop across rbeta
Nnref2b nref2 nbias nref3 vss nmos_lvt l=20n nfin=16 $ stacked like the unit
Rbeta nref3 vss {20k*rscale}
Npref1a nbias pbias pref1 vdd pmos_lvt l=20n nfin=2 $ unit pmos, pump sources are five of these
Npref1b pref1 pbias vdd vdd pmos_lvt l=20n nfin=2 $ stacked for output resistance
Npref2a pbias pbias pref2 vdd pmos_lvt l=20n nfin=2 $ diode side of the mirror
Npref2b pref2 pbias vdd vdd pmos_lvt l=20n nfin=2 $ stacked like the unit

* start-up
Nstart pbias pbias nstart vss nmos_rvt l=20n nfin=1 $ conducts only when pbias sits near vdd and nbias near ground
Nstarten nstart en nbias vss nmos_rvt l=20n nfin=1 $ cuts the start-up path while off

* hold divider
* The tap sits at 0.39 vdd, the mean frequency centre of the bands over the three corners; change 0.39 in both lines to move it, which keeps 4 kohm in all.
* The divider is never switched off, because a switch in its leg would add a resistance that moves with the corner.
Rtop vdd tap {4k*(1-0.39)*rscale}
Rbottom tap vss {4k*0.39*rscale}
Nholdn tap vhold_en vhold vss nmos_lvt l=20n nfin=4 $ the nmos passes the low tap voltage
Nholdp tap vhold_enb vhold vdd pmos_lvt l=20n nfin=2 $ completes the transmission gate
Nholdinvn vhold_enb vhold_en vss vss nmos_lvt l=20n nfin=1 $ light load
Nholdinvp vhold_enb vhold_en vdd vdd pmos_lvt l=20n nfin=1 $ light load

Cenb enb vss {0.15f*wire}
Cnref1 nref1 vss {0.15f*wire}
Cnref2 nref2 vss {0.15f*wire}
Cnref3 nref3 vss {0.15f*wire}
Cpref1 pref1 vss {0.15f*wire}
Cpref2 pref2 vss {0.15f*wire}
Cnstart nstart vss {0.15f*wire}
Ctap tap vss {0.15f*wire}
Cvhold_enb vhold_enb vss {0.15f*wire}
.ends
