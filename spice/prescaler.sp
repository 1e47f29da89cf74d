.subckt prescaler clk mc out vdd vss

* dff1, samples qb2
Nmp1 x1 qb2 vdd vdd pmos_rvt l=20n nfin=1 $ a whole period to settle, kept small to unload qb2
Nmp2 a1 clk x1 vdd pmos_rvt l=20n nfin=1 $ minimum, every clock fin loads the ck_div buffer
Nmn1 a1 qb2 vss vss nmos_rvt l=20n nfin=1 $ minimum, a1 has a whole period
Nmp3 b1 clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn2 b1 a1 y1 vss nmos_rvt l=20n nfin=2 $ stacked, sets clk to qb1, which starts the critical path
Nmn3 y1 clk vss vss nmos_rvt l=20n nfin=1 $ one fin to spare the clock, speed held by the data device
Nmp4 qb1 b1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the nand quickly
Nmn4 qb1 clk z1 vss nmos_rvt l=20n nfin=2 $ clock next to qb1 against charge sharing at precharge
Nmn5 z1 b1 vss vss nmos_rvt l=20n nfin=2 $ same as the stacked device above

* first nand, held high by mc1 low in divide-by-2
Nmp6 s3 qb1 vdd vdd pmos_rvt l=20n nfin=3 $ the fast rising edge of s3 on the critical path
Nmp7 s3 mc1 vdd vdd pmos_rvt l=20n nfin=2 $ mc1 has two input periods to settle
Nmn6 s3 qb1 n3 vss nmos_rvt l=20n nfin=3 $ fast input next to the output
Nmn7 n3 mc1 vss vss nmos_rvt l=20n nfin=3 $ slow input next to vss, off in divide-by-2

* dff2 input stage merged with the second nand, a2 = nand(s3, qb2) while clk is low
Nmp8 u2 s3 vdd vdd pmos_rvt l=20n nfin=2 $ in series with the clock device
Nmp9 u2 qb2 vdd vdd pmos_rvt l=20n nfin=2 $ in series with the clock device
Nmp10 a2 clk u2 vdd pmos_rvt l=20n nfin=2 $ next to a2, so u2 cannot share charge onto it while clk is high
Nmn8 a2 s3 n2 vss nmos_rvt l=20n nfin=2 $ stacked with qb2
Nmn9 n2 qb2 vss vss nmos_rvt l=20n nfin=2 $ stacked with s3

* dff2 evaluate and output stages
Nmp11 b2 clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nmn10 b2 a2 y2 vss nmos_rvt l=20n nfin=2 $ stacked with the clock device
Nmn11 y2 clk vss vss nmos_rvt l=20n nfin=1 $ one fin to spare the clock, speed held by the data device
Nmp12 qb2 b2 vdd vdd pmos_rvt l=20n nfin=3 $ qb2 drives its own input stage, dff1 and the q2 inverter
Nmn12 qb2 clk z2 vss nmos_rvt l=20n nfin=2 $ clock next to qb2 against charge sharing at precharge
Nmn13 z2 b2 vss vss nmos_rvt l=20n nfin=3 $ stacked with the clock device

* q2 clocks the divide-by-2
Nmp14 q2 qb2 vdd vdd pmos_rvt l=20n nfin=3 $ drives four clock gates of the divide-by-2
Nmn14 q2 qb2 vss vss nmos_rvt l=20n nfin=3 $ equal to the pull-up

* divide-by-2 and modulus control
* mc is ignored while qb3 is high, which covers the first two input periods after out rises,
* so the counters can change it then without a glitch reaching mc1.
Xdff3 qb3 q2 q3 qb3 vdd vss tspc_dff
Nmp15 m1 mc vdd vdd pmos_rvt l=20n nfin=3 $ two in series in the nor
Nmp16 mc1 qb3 m1 vdd pmos_rvt l=20n nfin=3 $ two in series in the nor
Nmn15 mc1 mc vss vss nmos_rvt l=20n nfin=2 $ single device
Nmn16 mc1 qb3 vss vss nmos_rvt l=20n nfin=2 $ single device

* output buffer, out rises when q3 falls
Nmp17 out q3 vdd vdd pmos_rvt l=20n nfin=4 $ drives the clock gates of the counters
Nmn17 out q3 vss vss nmos_rvt l=20n nfin=4 $ equal to the pull-up

Cx1 x1 vss {0.15f*wire}
Ca1 a1 vss {0.15f*wire}
Cy1 y1 vss {0.15f*wire}
Cb1 b1 vss {0.15f*wire}
Cz1 z1 vss {0.15f*wire}
Cqb1 qb1 vss {0.15f*wire}
Cs3 s3 vss {0.15f*wire}
Cn3 n3 vss {0.15f*wire}
Cu2 u2 vss {0.15f*wire}
Ca2 a2 vss {0.15f*wire}
Cn2 n2 vss {0.15f*wire}
Cb2 b2 vss {0.15f*wire}
Cy2 y2 vss {0.15f*wire}
Cz2 z2 vss {0.15f*wire}
Cqb2 qb2 vss {0.3f*wire}
Cq2 q2 vss {0.15f*wire}
Cq3 q3 vss {0.15f*wire}
Cqb3 qb3 vss {0.15f*wire}
Cm1 m1 vss {0.15f*wire}
Cmc1 mc1 vss {0.3f*wire}
.ends prescaler
