.subckt tspc_dff d clk q qb vdd vss

* regular-threshold devices here and in the divider blocks, because low-threshold leakage
* at 125 C discharged the held nodes within one period at 1 GHz input.

* input stage, follows d while clk is low
Nmp1 x d vdd vdd pmos_rvt l=20n nfin=3 $ two in series, so wider than the pull-down
Nmp2 a clk x vdd pmos_rvt l=20n nfin=3 $ matches the data device above
Nmn1 a d vss vss nmos_rvt l=20n nfin=2 $ single device, two fins balance the stacked pull-up

* evaluate stage
Nmp3 b clk vdd vdd pmos_rvt l=20n nfin=2 $ precharge has the whole low phase
Nmn2 b a y vss nmos_rvt l=20n nfin=3 $ stacked with the clock device, sets clk to qb delay
Nmn3 y clk vss vss nmos_rvt l=20n nfin=3 $ same as the stacked device above

* output stage, holds while clk is low
Nmp4 qb b vdd vdd pmos_rvt l=20n nfin=3 $ drives the output inverter and the next stage
Nmn4 qb clk z vss nmos_rvt l=20n nfin=3 $ next to qb, so z cannot pull a held high qb down when b precharges
Nmn5 z b vss vss nmos_rvt l=20n nfin=3 $ same as the stacked device above

* static output
Nmp5 q qb vdd vdd pmos_rvt l=20n nfin=2 $ light load, next stage or a buffer
Nmn6 q qb vss vss nmos_rvt l=20n nfin=2 $ equal to the pull-up

Cx x vss {0.15f*wire}
Ca a vss {0.15f*wire}
Cy y vss {0.15f*wire}
Cb b vss {0.15f*wire}
Cz z vss {0.15f*wire}
.ends tspc_dff
