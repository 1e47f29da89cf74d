.subckt quadbuf p0 p1 p2 p3 p4 p5 p6 p7
+ trim_iq_u1 trim_iq_u2 trim_iq_u3 trim_iq_u4 trim_iq_u5 trim_iq_u6 trim_iq_u7 trim_iq_b0 trim_iq_b1 trim_iq_b2 trim_iq_b3
+ trim_i_u1 trim_i_u2 trim_i_u3 trim_i_u4 trim_i_u5 trim_i_u6 trim_i_u7 trim_i_b0 trim_i_b1 trim_i_b2 trim_i_b3
+ trim_q_u1 trim_q_u2 trim_q_u3 trim_q_u4 trim_q_u5 trim_q_u6 trim_q_u7 trim_q_b0 trim_q_b1 trim_q_b2 trim_q_b3
+ qen ck_i ck_q ck_ib ck_qb ck_div vdd vss

* crossing stages
* The taps swing only to the header's output, so the pmos never turns fully off. It is a third of the nmos, which centres the duty.
Nfpia ni p0 vdd vdd pmos_lvt l=20n nfin=8 $ with the nmos 32 fins a tap, for matching, same on every tap
Nfnia ni p0 vss vss nmos_lvt l=20n nfin=24 $ three times the pmos, same on every tap
Nfpib nib p4 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap
Nfnib nib p4 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nxpia ni nib vdd vdd pmos_lvt l=20n nfin=8 $ half the input, so both outputs switch at the pair's crossing
Nxnia ni nib vss vss nmos_lvt l=20n nfin=8 $ half the input
Nxpib nib ni vdd vdd pmos_lvt l=20n nfin=8 $ half the input
Nxnib nib ni vss vss nmos_lvt l=20n nfin=8 $ half the input
Nfpqa nq p2 vdd vdd pmos_lvt l=20n nfin=8 $ as the i pair, same on every tap
Nfnqa nq p2 vss vss nmos_lvt l=20n nfin=24 $ as the i pair, same on every tap
Nfpqb nqb p6 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap
Nfnqb nqb p6 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nxpqa nq nqb vdd vdd pmos_lvt l=20n nfin=8 $ half the input, so both outputs switch at the pair's crossing
Nxnqa nq nqb vss vss nmos_lvt l=20n nfin=8 $ half the input
Nxpqb nqb nq vdd vdd pmos_lvt l=20n nfin=8 $ half the input
Nxnqb nqb nq vss vss nmos_lvt l=20n nfin=8 $ half the input

* dummy crossing stages on the odd taps
* Each dummy output carries a capacitor equal to the chain and divider inputs that the real stages drive.
Nfpd1a odd1 p1 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap, so each tap sees one load
Nfnd1a odd1 p1 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nfpd1b odd5 p5 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap
Nfnd1b odd5 p5 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nxpd1a odd1 odd5 vdd vdd pmos_lvt l=20n nfin=8 $ as the real latch
Nxnd1a odd1 odd5 vss vss nmos_lvt l=20n nfin=8 $ as the real latch
Nxpd1b odd5 odd1 vdd vdd pmos_lvt l=20n nfin=8 $ as the real latch
Nxnd1b odd5 odd1 vss vss nmos_lvt l=20n nfin=8 $ as the real latch
Nfpd3a odd3 p3 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap, so each tap sees one load
Nfnd3a odd3 p3 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nfpd3b odd7 p7 vdd vdd pmos_lvt l=20n nfin=8 $ same on every tap
Nfnd3b odd7 p7 vss vss nmos_lvt l=20n nfin=24 $ same on every tap
Nxpd3a odd3 odd7 vdd vdd pmos_lvt l=20n nfin=8 $ as the real latch
Nxnd3a odd3 odd7 vss vss nmos_lvt l=20n nfin=8 $ as the real latch
Nxpd3b odd7 odd3 vdd vdd pmos_lvt l=20n nfin=8 $ as the real latch
Nxnd3b odd7 odd3 vss vss nmos_lvt l=20n nfin=8 $ as the real latch
Cloadodd1 odd1 vss {2.3f*cscale} $ gates of the first chain stage and the divider tap
Cloadodd5 odd5 vss {2.3f*cscale} $ as odd1
Cloadodd3 odd3 vss {2.3f*cscale} $ as odd1
Cloadodd7 odd7 vss {2.3f*cscale} $ as odd1

* phase chains
* Every chain carries two banks, so that code 0 loads all four alike. Banks with no code of their own are
* fixed at code 0.

* i chain
Ncpia ti ni vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpib ti vdd vdd vdd pmos_lvt l=20n nfin=8 $ off, the load of the q pair's power-down device
Ncnia ti ni midi vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnib midi vdd vss vss nmos_lvt l=20n nfin=10 $ always on, as the q pair's enable
Xbank_i_pair ti vdd vdd vdd vdd vss vss vss vss vss vss vss vss trimbank
Xbank_i_iq ti vdd vdd vdd vdd vss vss vss vss vss vss vss vss trimbank
Nspi si ti vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsni si ti vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopi ck_i si vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Noni ck_i si vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* ib chain
Ncpiba tib nib vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpibb tib vdd vdd vdd pmos_lvt l=20n nfin=8 $ off, the load of the q pair's power-down device
Ncniba tib nib midib vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnibb midib vdd vss vss nmos_lvt l=20n nfin=10 $ always on, as the q pair's enable
Xbank_ib_pair tib trim_i_u1 trim_i_u2 trim_i_u3 trim_i_u4 trim_i_u5 trim_i_u6 trim_i_u7 trim_i_b0 trim_i_b1 trim_i_b2 trim_i_b3 vss trimbank
Xbank_ib_iq tib vdd vdd vdd vdd vss vss vss vss vss vss vss vss trimbank
Nspib sib tib vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnib sib tib vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopib ck_ib sib vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonib ck_ib sib vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* q chain
Ncpqa tq nq vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqb tq qen vdd vdd pmos_lvt l=20n nfin=8 $ holds the chain high while qen is low
Ncnqa tq nq midq vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnqb midq qen vss vss nmos_lvt l=20n nfin=10 $ enable in series, same size as the input
Xbank_q_pair tq vdd vdd vdd vdd vss vss vss vss vss vss vss vss trimbank
Xbank_q_iq tq trim_iq_u1 trim_iq_u2 trim_iq_u3 trim_iq_u4 trim_iq_u5 trim_iq_u6 trim_iq_u7 trim_iq_b0 trim_iq_b1 trim_iq_b2 trim_iq_b3 vss trimbank
Nspq sq tq vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnq sq tq vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopq ck_q sq vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonq ck_q sq vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* qb chain
Ncpqba tqb nqb vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqbb tqb qen vdd vdd pmos_lvt l=20n nfin=8 $ holds the chain high while qen is low
Ncnqba tqb nqb midqb vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnqbb midqb qen vss vss nmos_lvt l=20n nfin=10 $ enable in series, same size as the input
Xbank_qb_pair tqb trim_q_u1 trim_q_u2 trim_q_u3 trim_q_u4 trim_q_u5 trim_q_u6 trim_q_u7 trim_q_b0 trim_q_b1 trim_q_b2 trim_q_b3 vss trimbank
Xbank_qb_iq tqb trim_iq_u1 trim_iq_u2 trim_iq_u3 trim_iq_u4 trim_iq_u5 trim_iq_u6 trim_iq_u7 trim_iq_b0 trim_iq_b1 trim_iq_b2 trim_iq_b3 vss trimbank
Nspqb sqb tqb vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnqb sqb tqb vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopqb ck_qb sqb vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonqb ck_qb sqb vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* duty correction
* Cross-coupled inverters pull each complementary pair of outputs opposite, so that the duty stays near 50 %
* over the corners. At 16 fins they tied the pair so hard that a bank on one chain moved the other output
* more than its own, with a sign that changed between corners.
Nkpi ck_ib ck_i vdd vdd pmos_lvt l=20n nfin=6 $ weaker than the output stage, so that a pair trim still moves its own chain's edges
Nkni ck_ib ck_i vss vss nmos_lvt l=20n nfin=6 $ as the pmos
Nkpib ck_i ck_ib vdd vdd pmos_lvt l=20n nfin=6 $ weaker than the output stage, so that a pair trim still moves its own chain's edges
Nknib ck_i ck_ib vss vss nmos_lvt l=20n nfin=6 $ as the pmos
Nkpq ck_qb ck_q vdd vdd pmos_lvt l=20n nfin=6 $ weaker than the output stage, so that a pair trim still moves its own chain's edges
Nknq ck_qb ck_q vss vss nmos_lvt l=20n nfin=6 $ as the pmos
Nkpqb ck_q ck_qb vdd vdd pmos_lvt l=20n nfin=6 $ weaker than the output stage, so that a pair trim still moves its own chain's edges
Nknqb ck_q ck_qb vss vss nmos_lvt l=20n nfin=6 $ as the pmos

* divider tap and its dummies
* The prescaler's clock pins are 5 pmos and 6 nmos fins. Each dummy tap drives the same gates, so every phase sees one load.
Ndpia di ni vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnia di ni vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpib ck_div di vdd vdd pmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ndnib ck_div di vss vss nmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ndpiba dib nib vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndniba dib nib vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpibb divib dib vdd vdd pmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ndnibb divib dib vss vss nmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ngpib vdd divib vdd vdd pmos_rvt l=20n nfin=5 $ the prescaler's pmos clock gates
Ngnib vss divib vss vss nmos_rvt l=20n nfin=6 $ the prescaler's nmos clock gates
Ndpqa dq nq vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnqa dq nq vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpqb divq dq vdd vdd pmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ndnqb divq dq vss vss nmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ngpq vdd divq vdd vdd pmos_rvt l=20n nfin=5 $ the prescaler's pmos clock gates
Ngnq vss divq vss vss nmos_rvt l=20n nfin=6 $ the prescaler's nmos clock gates
Ndpqba dqb nqb vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnqba dqb nqb vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpqbb divqb dqb vdd vdd pmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ndnqbb divqb dqb vss vss nmos_lvt l=20n nfin=4 $ drives 11 fins of tspc clock gates
Ngpqb vdd divqb vdd vdd pmos_rvt l=20n nfin=5 $ the prescaler's pmos clock gates
Ngnqb vss divqb vss vss nmos_rvt l=20n nfin=6 $ the prescaler's nmos clock gates

* wire loads
Cni ni vss {0.3f*wire}
Cnib nib vss {0.3f*wire}
Cnq nq vss {0.3f*wire}
Cnqb nqb vss {0.3f*wire}
Codd1 odd1 vss {0.3f*wire}
Codd5 odd5 vss {0.3f*wire}
Codd3 odd3 vss {0.3f*wire}
Codd7 odd7 vss {0.3f*wire}
Cti ti vss {0.3f*wire}
Csi si vss {0.15f*wire}
Cmidi midi vss {0.15f*wire}
Ctib tib vss {0.3f*wire}
Csib sib vss {0.15f*wire}
Cmidib midib vss {0.15f*wire}
Ctq tq vss {0.3f*wire}
Csq sq vss {0.15f*wire}
Cmidq midq vss {0.15f*wire}
Ctqb tqb vss {0.3f*wire}
Csqb sqb vss {0.15f*wire}
Cmidqb midqb vss {0.15f*wire}
Cdi di vss {0.15f*wire}
Cdib dib vss {0.15f*wire}
Cdq dq vss {0.15f*wire}
Cdqb dqb vss {0.15f*wire}
Cwdivib divib vss {0.3f*wire}
Cwdivq divq vss {0.3f*wire}
Cwdivqb divqb vss {0.3f*wire}
.ends
