.subckt quadbuf p0 p1 p2 p3 p4 p5 p6 p7 trim0 trim1 trim2 trim3 trim4 trim5 qen ck_i ck_q ck_ib ck_qb ck_div vdd vss

* crossing stages
Nfpia ni p0 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap, so each tap sees one load
Nfnia ni p0 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nfpib nib p4 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap
Nfnib nib p4 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nxpia ni nib vdd vdd pmos_lvt l=20n nfin=1 $ weak latch, so both outputs switch at the pair's crossing
Nxnia ni nib vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nxpib nib ni vdd vdd pmos_lvt l=20n nfin=1 $ weak latch
Nxnib nib ni vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nfpqa nq p2 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap, so each tap sees one load
Nfnqa nq p2 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nfpqb nqb p6 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap
Nfnqb nqb p6 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nxpqa nq nqb vdd vdd pmos_lvt l=20n nfin=1 $ weak latch, so both outputs switch at the pair's crossing
Nxnqa nq nqb vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nxpqb nqb nq vdd vdd pmos_lvt l=20n nfin=1 $ weak latch
Nxnqb nqb nq vss vss nmos_lvt l=20n nfin=1 $ weak latch

* dummy crossing stages on the odd taps
* each dummy output carries a capacitor equal to the chain and buffer inputs that the real stages drive.
Nfpd1a odd1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap, so each tap sees one load
Nfnd1a odd1 p1 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nfpd1b odd5 p5 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap
Nfnd1b odd5 p5 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nxpd1a odd1 odd5 vdd vdd pmos_lvt l=20n nfin=1 $ weak latch, so both outputs switch at the pair's crossing
Nxnd1a odd1 odd5 vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nxpd1b odd5 odd1 vdd vdd pmos_lvt l=20n nfin=1 $ weak latch
Nxnd1b odd5 odd1 vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nfpd3a odd3 p3 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap, so each tap sees one load
Nfnd3a odd3 p3 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nfpd3b odd7 p7 vdd vdd pmos_lvt l=20n nfin=2 $ same on every tap
Nfnd3b odd7 p7 vss vss nmos_lvt l=20n nfin=2 $ same on every tap
Nxpd3a odd3 odd7 vdd vdd pmos_lvt l=20n nfin=1 $ weak latch, so both outputs switch at the pair's crossing
Nxnd3a odd3 odd7 vss vss nmos_lvt l=20n nfin=1 $ weak latch
Nxpd3b odd7 odd3 vdd vdd pmos_lvt l=20n nfin=1 $ weak latch
Nxnd3b odd7 odd3 vss vss nmos_lvt l=20n nfin=1 $ weak latch
Cloadodd1 odd1 vss {1.6f*cscale}
Cloadodd5 odd5 vss {1.6f*cscale}
Cloadodd3 odd3 vss {1.6f*cscale}
Cloadodd7 odd7 vss {1.6f*cscale}

* phase chains
* the i pair carries the trim capacitors switched to the centre code, so that code 32 matches i and q.

* i chain
Ncpia ti ni vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpib ti vdd vdd vdd pmos_lvt l=20n nfin=8 $ mirrors the input pmos
Ncnia ti ni midi vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncnib midi vdd vss vss nmos_lvt l=20n nfin=8 $ enable in series, same size as the input
Ntri0 capi0 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctri0 ti capi0 {0.300f*cscale}
Ntri1 capi1 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctri1 ti capi1 {0.600f*cscale}
Ntri2 capi2 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctri2 ti capi2 {1.200f*cscale}
Ntri3 capi3 vss vss vss nmos_lvt l=20n nfin=2 $ on-resistance scaled with the bit's capacitor
Ctri3 ti capi3 {2.400f*cscale}
Ntri4 capi4 vss vss vss nmos_lvt l=20n nfin=4 $ on-resistance scaled with the bit's capacitor
Ctri4 ti capi4 {4.800f*cscale}
Ntri5 capi5 vdd vss vss nmos_lvt l=20n nfin=8 $ on-resistance scaled with the bit's capacitor
Ctri5 ti capi5 {9.600f*cscale}
Nspi si ti vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nsni si ti vss vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nopi ck_i si vdd vdd pmos_lvt l=20n nfin=12 $ drives 20 fF and the detector
Noni ck_i si vss vss nmos_lvt l=20n nfin=12 $ drives 20 fF and the detector

* ib chain
Ncpiba tib nib vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpibb tib vdd vdd vdd pmos_lvt l=20n nfin=8 $ mirrors the input pmos
Ncniba tib nib midib vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncnibb midib vdd vss vss nmos_lvt l=20n nfin=8 $ enable in series, same size as the input
Ntrib0 capib0 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrib0 tib capib0 {0.300f*cscale}
Ntrib1 capib1 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrib1 tib capib1 {0.600f*cscale}
Ntrib2 capib2 vss vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrib2 tib capib2 {1.200f*cscale}
Ntrib3 capib3 vss vss vss nmos_lvt l=20n nfin=2 $ on-resistance scaled with the bit's capacitor
Ctrib3 tib capib3 {2.400f*cscale}
Ntrib4 capib4 vss vss vss nmos_lvt l=20n nfin=4 $ on-resistance scaled with the bit's capacitor
Ctrib4 tib capib4 {4.800f*cscale}
Ntrib5 capib5 vdd vss vss nmos_lvt l=20n nfin=8 $ on-resistance scaled with the bit's capacitor
Ctrib5 tib capib5 {9.600f*cscale}
Nspib sib tib vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nsnib sib tib vss vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nopib ck_ib sib vdd vdd pmos_lvt l=20n nfin=12 $ drives 20 fF and the detector
Nonib ck_ib sib vss vss nmos_lvt l=20n nfin=12 $ drives 20 fF and the detector

* q chain
Ncpqa tq nq vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqb tq qen vdd vdd pmos_lvt l=20n nfin=8 $ mirrors the input pmos
Ncnqa tq nq midq vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncnqb midq qen vss vss nmos_lvt l=20n nfin=8 $ enable in series, same size as the input
Ntrq0 capq0 trim0 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrq0 tq capq0 {0.300f*cscale}
Ntrq1 capq1 trim1 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrq1 tq capq1 {0.600f*cscale}
Ntrq2 capq2 trim2 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrq2 tq capq2 {1.200f*cscale}
Ntrq3 capq3 trim3 vss vss nmos_lvt l=20n nfin=2 $ on-resistance scaled with the bit's capacitor
Ctrq3 tq capq3 {2.400f*cscale}
Ntrq4 capq4 trim4 vss vss nmos_lvt l=20n nfin=4 $ on-resistance scaled with the bit's capacitor
Ctrq4 tq capq4 {4.800f*cscale}
Ntrq5 capq5 trim5 vss vss nmos_lvt l=20n nfin=8 $ on-resistance scaled with the bit's capacitor
Ctrq5 tq capq5 {9.600f*cscale}
Nspq sq tq vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nsnq sq tq vss vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nopq ck_q sq vdd vdd pmos_lvt l=20n nfin=12 $ drives 20 fF and the detector
Nonq ck_q sq vss vss nmos_lvt l=20n nfin=12 $ drives 20 fF and the detector

* qb chain
Ncpqba tqb nqb vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqbb tqb qen vdd vdd pmos_lvt l=20n nfin=8 $ mirrors the input pmos
Ncnqba tqb nqb midqb vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncnqbb midqb qen vss vss nmos_lvt l=20n nfin=8 $ enable in series, same size as the input
Ntrqb0 capqb0 trim0 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrqb0 tqb capqb0 {0.300f*cscale}
Ntrqb1 capqb1 trim1 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrqb1 tqb capqb1 {0.600f*cscale}
Ntrqb2 capqb2 trim2 vss vss nmos_lvt l=20n nfin=1 $ on-resistance scaled with the bit's capacitor
Ctrqb2 tqb capqb2 {1.200f*cscale}
Ntrqb3 capqb3 trim3 vss vss nmos_lvt l=20n nfin=2 $ on-resistance scaled with the bit's capacitor
Ctrqb3 tqb capqb3 {2.400f*cscale}
Ntrqb4 capqb4 trim4 vss vss nmos_lvt l=20n nfin=4 $ on-resistance scaled with the bit's capacitor
Ctrqb4 tqb capqb4 {4.800f*cscale}
Ntrqb5 capqb5 trim5 vss vss nmos_lvt l=20n nfin=8 $ on-resistance scaled with the bit's capacitor
Ctrqb5 tqb capqb5 {9.600f*cscale}
Nspqb sqb tqb vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nsnqb sqb tqb vss vss nmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Nopqb ck_qb sqb vdd vdd pmos_lvt l=20n nfin=12 $ drives 20 fF and the detector
Nonqb ck_qb sqb vss vss nmos_lvt l=20n nfin=12 $ drives 20 fF and the detector

* divider tap and its dummies
Ndpia di ni vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnia di ni vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpib ck_div di vdd vdd pmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Ndnib ck_div di vss vss nmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Ndpiba dib nib vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndniba dib nib vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpibb divib dib vdd vdd pmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Ndnibb divib dib vss vss nmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Cdivib divib vss {0.5f*cscale}
Ndpqa dq nq vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnqa dq nq vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpqb divq dq vdd vdd pmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Ndnqb divq dq vss vss nmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Cdivq divq vss {0.5f*cscale}
Ndpqba dqb nqb vdd vdd pmos_lvt l=20n nfin=1 $ small, so the prescaler's load stays off the crossing stage
Ndnqba dqb nqb vss vss nmos_lvt l=20n nfin=1 $ small isolating input
Ndpqbb divqb dqb vdd vdd pmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Ndnqbb divqb dqb vss vss nmos_lvt l=20n nfin=3 $ drives about 6 fins of tspc gate
Cdivqb divqb vss {0.5f*cscale}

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
Cdi di vss {0.15f*wire}
Ccapi0 capi0 vss {0.15f*wire}
Ccapi1 capi1 vss {0.15f*wire}
Ccapi2 capi2 vss {0.15f*wire}
Ccapi3 capi3 vss {0.15f*wire}
Ccapi4 capi4 vss {0.15f*wire}
Ccapi5 capi5 vss {0.15f*wire}
Ctib tib vss {0.3f*wire}
Csib sib vss {0.15f*wire}
Cmidib midib vss {0.15f*wire}
Cdib dib vss {0.15f*wire}
Ccapib0 capib0 vss {0.15f*wire}
Ccapib1 capib1 vss {0.15f*wire}
Ccapib2 capib2 vss {0.15f*wire}
Ccapib3 capib3 vss {0.15f*wire}
Ccapib4 capib4 vss {0.15f*wire}
Ccapib5 capib5 vss {0.15f*wire}
Ctq tq vss {0.3f*wire}
Csq sq vss {0.15f*wire}
Cmidq midq vss {0.15f*wire}
Cdq dq vss {0.15f*wire}
Ccapq0 capq0 vss {0.15f*wire}
Ccapq1 capq1 vss {0.15f*wire}
Ccapq2 capq2 vss {0.15f*wire}
Ccapq3 capq3 vss {0.15f*wire}
Ccapq4 capq4 vss {0.15f*wire}
Ccapq5 capq5 vss {0.15f*wire}
Ctqb tqb vss {0.3f*wire}
Csqb sqb vss {0.15f*wire}
Cmidqb midqb vss {0.15f*wire}
Cdqb dqb vss {0.15f*wire}
Ccapqb0 capqb0 vss {0.15f*wire}
Ccapqb1 capqb1 vss {0.15f*wire}
Ccapqb2 capqb2 vss {0.15f*wire}
Ccapqb3 capqb3 vss {0.15f*wire}
Ccapqb4 capqb4 vss {0.15f*wire}
Ccapqb5 capqb5 vss {0.15f*wire}
Cwdivib divib vss {0.15f*wire}
Cwdivq divq vss {0.15f*wire}
Cwdivqb divqb vss {0.15f*wire}
.ends
