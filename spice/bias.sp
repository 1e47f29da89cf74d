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
Rbeta nref3 vss {20k*rscale} $ sets about 5 uA a unit from the drop of the eight-fold pair
Npref1a nbias pbias pref1 vdd pmos_lvt l=20n nfin=2 $ unit pmos, pump sources are five of these
Npref1b pref1 pbias vdd vdd pmos_lvt l=20n nfin=2 $ stacked for output resistance
Npref2a pbias pbias pref2 vdd pmos_lvt l=20n nfin=2 $ diode side of the mirror
Npref2b pref2 pbias vdd vdd pmos_lvt l=20n nfin=2 $ stacked like the unit

* start-up
Nstart pbias pbias nstart vss nmos_rvt l=20n nfin=1 $ conducts only when pbias sits near vdd and nbias near ground
Nstarten nstart en nbias vss nmos_rvt l=20n nfin=1 $ cuts the start-up path while off

* hold divider
* Rtop and Rbottom set the tap at 0.40 vdd, just above the band centres of the ring
* bench (0.36 to 0.38), which leaves more reach for supply sag and heat; change 0.40 in both lines to move it.
* Nholdbottom cuts the divider current while vhold_en is low. Nholdtop is always on and has the
* resistance of Nholdbottom times Rtop/Rbottom, so the tap keeps the resistors' ratio within 1 mV.
Nholdtop hold_top vss vdd vdd pmos_lvt l=20n nfin=140 $ matches Nholdbottom in the leg ratio, about 5 % of Rtop
Rtop hold_top tap {1.6k*(1-0.40)*rscale} $ with Rbottom, about 380 ohm at the tap, well below the filter's Rzero
Rbottom tap hold_bottom {1.6k*0.40*rscale} $ as Rtop
Nholdbottom hold_bottom vhold_en vss vss nmos_lvt l=20n nfin=160 $ about 5 % of Rbottom
* An nmos alone passes the tap. With vhold_en low the tap rises to vdd, so the off switch sees a
* negative gate-source voltage and leaks little into vctrl.
Nhold tap vhold_en vhold vss nmos_lvt l=20n nfin=40 $ about 220 ohm at tt, so 40 pF alone settles within 0.3 mV in 256 ns

* wire loads
Cenb enb vss {0.15f*wire}
Cnref1 nref1 vss {0.15f*wire}
Cnref2 nref2 vss {0.15f*wire}
Cnref3 nref3 vss {0.15f*wire}
Cpref1 pref1 vss {0.15f*wire}
Cpref2 pref2 vss {0.15f*wire}
Cnstart nstart vss {0.15f*wire}
Ctap tap vss {0.15f*wire}
Chold_top hold_top vss {0.15f*wire}
Chold_bottom hold_bottom vss {0.15f*wire}
.ends
