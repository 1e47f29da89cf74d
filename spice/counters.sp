.subckt counters clk p4 s0 s1 rst mc div vdd vss

* program counter, two-bit johnson with a skipped state for P = 3
* sequence 00, 01, 11, 10 (P = 4) or 00, 01, 11 (P = 3), reset to 00
Xdff0 d0 clk q0 qb0 vdd vss tspc_dff
Xdff1 d1 clk q1 qb1 vdd vss tspc_dff

* rst holds d0 and d1 low. In state 00 qb0 also holds d1 low, so a release close to a clk
* edge can only delay d0, which costs one out cycle at most and cannot reach an unused state.
* d0 = nor(q1, rst)
Nmp1 e0 rst vdd vdd pmos_rvt l=20n nfin=2 $ two in series, static input outside
Nmp2 d0 q1 e0 vdd pmos_rvt l=20n nfin=2 $ two in series
Nmn1 d0 q1 vss vss nmos_rvt l=20n nfin=1 $ single device, one out cycle to settle
Nmn2 d0 rst vss vss nmos_rvt l=20n nfin=1 $ single device

* skip = q1 and not p4
Nmp3 e1 p4 vdd vdd pmos_rvt l=20n nfin=2 $ two in series
Nmp4 skip qb1 e1 vdd pmos_rvt l=20n nfin=2 $ two in series
Nmn3 skip qb1 vss vss nmos_rvt l=20n nfin=1 $ single device
Nmn4 skip p4 vss vss nmos_rvt l=20n nfin=1 $ single device

* d1 = nor(qb0, skip, rst)
Nmp5 e2 rst vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Nmp6 e3 skip e2 vdd pmos_rvt l=20n nfin=3 $ three in series
Nmp7 d1 qb0 e3 vdd pmos_rvt l=20n nfin=3 $ three in series
Nmn5 d1 qb0 vss vss nmos_rvt l=20n nfin=1 $ single device
Nmn6 d1 skip vss vss nmos_rvt l=20n nfin=1 $ single device
Nmn7 d1 rst vss vss nmos_rvt l=20n nfin=1 $ single device

* swallow limits from the static s bits, more = s0 or s1, all = s0 and s1
Nmp8 e4 s0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmp9 none s1 e4 vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmn8 none s0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmn9 none s1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmp10 more none vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmn10 more none vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmp11 notall s0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmp12 notall s1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmn11 notall s0 e5 vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmn12 e5 s1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nmp13 all notall vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nmn13 all notall vss vss nmos_rvt l=20n nfin=1 $ static, minimum size

* swallow decode, mc low while the count is below S
* count 0 needs S above 0, count 1 needs s1, count 2 needs S = 3
Nmp14 h0 qb1 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp15 h0 qb0 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp16 h0 more vdd vdd pmos_rvt l=20n nfin=1 $ static input
Nmn14 h0 qb1 f0 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn15 f0 qb0 f1 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn16 f1 more vss vss nmos_rvt l=20n nfin=2 $ three in series
Nmp17 h1 qb1 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp18 h1 q0 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp19 h1 s1 vdd vdd pmos_rvt l=20n nfin=1 $ static input
Nmn17 h1 qb1 f2 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn18 f2 q0 f3 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn19 f3 s1 vss vss nmos_rvt l=20n nfin=2 $ three in series
Nmp20 h2 q1 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp21 h2 q0 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp22 h2 all vdd vdd pmos_rvt l=20n nfin=1 $ static input
Nmn20 h2 q1 f4 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn21 f4 q0 f5 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn22 f5 all vss vss nmos_rvt l=20n nfin=2 $ three in series
Nmp23 below h0 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp24 below h1 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmp25 below h2 vdd vdd pmos_rvt l=20n nfin=1 $ one out cycle to settle
Nmn23 below h0 f6 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn24 f6 h1 f7 vss nmos_rvt l=20n nfin=2 $ three in series
Nmn25 f7 h2 vss vss nmos_rvt l=20n nfin=2 $ three in series

* mc buffer
Nmp26 mc below vdd vdd pmos_rvt l=20n nfin=2 $ drives the prescaler nor and its wire
Nmn26 mc below vss vss nmos_rvt l=20n nfin=2 $ equal to the pull-up

* div buffer, rises when the count enters 2
Nmp27 divb q1 vdd vdd pmos_rvt l=20n nfin=2 $ first of two, light load on q1
Nmn27 divb q1 vss vss nmos_rvt l=20n nfin=2 $ equal to the pull-up
Nmp28 div divb vdd vdd pmos_rvt l=20n nfin=4 $ drives the phase detector and its wire
Nmn28 div divb vss vss nmos_rvt l=20n nfin=4 $ equal to the pull-up

Cd0 d0 vss {0.15f*wire}
Cd1 d1 vss {0.15f*wire}
Cq0 q0 vss {0.3f*wire}
Cqb0 qb0 vss {0.3f*wire}
Cq1 q1 vss {0.3f*wire}
Cqb1 qb1 vss {0.3f*wire}
Ce0 e0 vss {0.15f*wire}
Ce1 e1 vss {0.15f*wire}
Ce2 e2 vss {0.15f*wire}
Ce3 e3 vss {0.15f*wire}
Ce4 e4 vss {0.15f*wire}
Ce5 e5 vss {0.15f*wire}
Cskip skip vss {0.15f*wire}
Cnone none vss {0.15f*wire}
Cmore more vss {0.15f*wire}
Cnotall notall vss {0.15f*wire}
Call all vss {0.15f*wire}
Ch0 h0 vss {0.15f*wire}
Ch1 h1 vss {0.15f*wire}
Ch2 h2 vss {0.15f*wire}
Cf0 f0 vss {0.15f*wire}
Cf1 f1 vss {0.15f*wire}
Cf2 f2 vss {0.15f*wire}
Cf3 f3 vss {0.15f*wire}
Cf4 f4 vss {0.15f*wire}
Cf5 f5 vss {0.15f*wire}
Cf6 f6 vss {0.15f*wire}
Cf7 f7 vss {0.15f*wire}
Cbelow below vss {0.15f*wire}
Cdivb divb vss {0.15f*wire}
.ends counters
