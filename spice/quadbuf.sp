.subckt quadbuf p0 p1 p2 p3 p4 p5 p6 p7 trim0 trim1 trim2 trim3 trim4 trim5 qen ck_i ck_q ck_ib ck_qb ck_div vdd vss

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

* trim decode
* The two upper bits become three equal units, so that no step at mid-code sets the largest element against all the others.
Nnorp1 unit1_up trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnorp2 unit1b trim4 unit1_up vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnorn1 unit1b trim5 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnorn2 unit1b trim4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nunit1p unit1 unit1b vdd vdd pmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates
Nunit1n unit1 unit1b vss vss nmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates
Nunit2p unit2b trim5 vdd vdd pmos_lvt l=20n nfin=1 $ two inverters, so unit 2 has the decode delay of the others
Nunit2n unit2b trim5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nunit2pb unit2 unit2b vdd vdd pmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates
Nunit2nb unit2 unit2b vss vss nmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates
Nnandp1 unit3b trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnandp2 unit3b trim4 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnandn1 unit3b trim5 unit3_down vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnandn2 unit3_down trim4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nunit3p unit3 unit3b vdd vdd pmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates
Nunit3n unit3 unit3b vss vss nmos_lvt l=20n nfin=2 $ drives two 16-fin switch gates

* phase chains
* The i pair carries the same trim elements fixed at the centre code, so that code 32 loads every chain alike.

* i chain
Ncpia ti ni vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpib ti vdd vdd vdd pmos_lvt l=20n nfin=8 $ off, the load of the q pair's power-down device
Ncnia ti ni midi vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnib midi vdd vss vss nmos_lvt l=20n nfin=10 $ always on, as the q pair's enable
Ntri0 capi0 vss vss vss nmos_lvt l=20n nfin=1 $ off, as this element at the centre code
Ctri0 ti capi0 {0.585f*cscale} $ one step, enlarged for the share that the switch and wire keep when off
Ntri1 capi1 vss vss vss nmos_lvt l=20n nfin=2 $ off, as this element at the centre code
Ctri1 ti capi1 {1.0f*cscale} $ binary weight, enlarged as bit 0
Ntri2 capi2 vss vss vss nmos_lvt l=20n nfin=4 $ off, as this element at the centre code
Ctri2 ti capi2 {1.79f*cscale} $ binary weight, enlarged as bit 0
Ntri3 capi3 vss vss vss nmos_lvt l=20n nfin=8 $ off, as this element at the centre code
Ctri3 ti capi3 {3.34f*cscale} $ binary weight, enlarged as bit 0
Ntriu1 capiu1 vdd vss vss nmos_lvt l=20n nfin=16 $ on, as this element at the centre code
Ctriu1 ti capiu1 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntriu2 capiu2 vdd vss vss nmos_lvt l=20n nfin=16 $ on, as this element at the centre code
Ctriu2 ti capiu2 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntriu3 capiu3 vss vss vss nmos_lvt l=20n nfin=16 $ off, as this element at the centre code
Ctriu3 ti capiu3 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Nspi si ti vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsni si ti vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopi ck_i si vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Noni ck_i si vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* ib chain
Ncpiba tib nib vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpibb tib vdd vdd vdd pmos_lvt l=20n nfin=8 $ off, the load of the q pair's power-down device
Ncniba tib nib midib vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnibb midib vdd vss vss nmos_lvt l=20n nfin=10 $ always on, as the q pair's enable
Ntrib0 capib0 vss vss vss nmos_lvt l=20n nfin=1 $ off, as this element at the centre code
Ctrib0 tib capib0 {0.585f*cscale} $ one step, enlarged for the share that the switch and wire keep when off
Ntrib1 capib1 vss vss vss nmos_lvt l=20n nfin=2 $ off, as this element at the centre code
Ctrib1 tib capib1 {1.0f*cscale} $ binary weight, enlarged as bit 0
Ntrib2 capib2 vss vss vss nmos_lvt l=20n nfin=4 $ off, as this element at the centre code
Ctrib2 tib capib2 {1.79f*cscale} $ binary weight, enlarged as bit 0
Ntrib3 capib3 vss vss vss nmos_lvt l=20n nfin=8 $ off, as this element at the centre code
Ctrib3 tib capib3 {3.34f*cscale} $ binary weight, enlarged as bit 0
Ntribu1 capibu1 vdd vss vss nmos_lvt l=20n nfin=16 $ on, as this element at the centre code
Ctribu1 tib capibu1 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntribu2 capibu2 vdd vss vss nmos_lvt l=20n nfin=16 $ on, as this element at the centre code
Ctribu2 tib capibu2 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntribu3 capibu3 vss vss vss nmos_lvt l=20n nfin=16 $ off, as this element at the centre code
Ctribu3 tib capibu3 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Nspib sib tib vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnib sib tib vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopib ck_ib sib vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonib ck_ib sib vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* q chain
Ncpqa tq nq vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqb tq qen vdd vdd pmos_lvt l=20n nfin=8 $ holds the chain high while qen is low
Ncnqa tq nq midq vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnqb midq qen vss vss nmos_lvt l=20n nfin=10 $ enable in series, same size as the input
Ntrq0 capq0 trim0 vss vss nmos_lvt l=20n nfin=1 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrq0 tq capq0 {0.585f*cscale} $ one step, enlarged for the share that the switch and wire keep when off
Ntrq1 capq1 trim1 vss vss nmos_lvt l=20n nfin=2 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrq1 tq capq1 {1.0f*cscale} $ binary weight, enlarged as bit 0
Ntrq2 capq2 trim2 vss vss nmos_lvt l=20n nfin=4 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrq2 tq capq2 {1.79f*cscale} $ binary weight, enlarged as bit 0
Ntrq3 capq3 trim3 vss vss nmos_lvt l=20n nfin=8 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrq3 tq capq3 {3.34f*cscale} $ binary weight, enlarged as bit 0
Ntrqu1 capqu1 unit1 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqu1 tq capqu1 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntrqu2 capqu2 unit2 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqu2 tq capqu2 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntrqu3 capqu3 unit3 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqu3 tq capqu3 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Nspq sq tq vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnq sq tq vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopq ck_q sq vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonq ck_q sq vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* qb chain
Ncpqba tqb nqb vdd vdd pmos_lvt l=20n nfin=8 $ eight times minimum area for matching
Ncpqbb tqb qen vdd vdd pmos_lvt l=20n nfin=8 $ holds the chain high while qen is low
Ncnqba tqb nqb midqb vss nmos_lvt l=20n nfin=10 $ two in series as strong as the pmos, so the stage adds no duty skew
Ncnqbb midqb qen vss vss nmos_lvt l=20n nfin=10 $ enable in series, same size as the input
Ntrqb0 capqb0 trim0 vss vss nmos_lvt l=20n nfin=1 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqb0 tqb capqb0 {0.585f*cscale} $ one step, enlarged for the share that the switch and wire keep when off
Ntrqb1 capqb1 trim1 vss vss nmos_lvt l=20n nfin=2 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqb1 tqb capqb1 {1.0f*cscale} $ binary weight, enlarged as bit 0
Ntrqb2 capqb2 trim2 vss vss nmos_lvt l=20n nfin=4 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqb2 tqb capqb2 {1.79f*cscale} $ binary weight, enlarged as bit 0
Ntrqb3 capqb3 trim3 vss vss nmos_lvt l=20n nfin=8 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqb3 tqb capqb3 {3.34f*cscale} $ binary weight, enlarged as bit 0
Ntrqbu1 capqbu1 unit1 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqbu1 tqb capqbu1 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntrqbu2 capqbu2 unit2 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqbu2 tqb capqbu2 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Ntrqbu3 capqbu3 unit3 vss vss nmos_lvt l=20n nfin=16 $ fins in proportion to the capacitor, so every element has the same time constant
Ctrqbu3 tqb capqbu3 {6.4f*cscale} $ sixteen steps, one of the three thermometer units
Nspqb sqb tqb vdd vdd pmos_lvt l=20n nfin=16 $ the slow trimmed edge at its input makes its offset count
Nsnqb sqb tqb vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nopqb ck_qb sqb vdd vdd pmos_lvt l=20n nfin=14 $ drives 20 fF and the detector, larger than the nmos for the weak pmos at slow
Nonqb ck_qb sqb vss vss nmos_lvt l=20n nfin=11 $ with the pmos, centres the duty over the corners

* duty correction
* Cross-coupled inverters hold each complementary pair of outputs opposite, so that both edges of a phase
* follow the pair's crossing and the duty stays near 50 % over the corners.
Nkpi ck_ib ck_i vdd vdd pmos_lvt l=20n nfin=16 $ about as strong as the output stage, so it pulls the pair's edges together
Nkni ck_ib ck_i vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nkpib ck_i ck_ib vdd vdd pmos_lvt l=20n nfin=16 $ about as strong as the output stage, so it pulls the pair's edges together
Nknib ck_i ck_ib vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nkpq ck_qb ck_q vdd vdd pmos_lvt l=20n nfin=16 $ about as strong as the output stage, so it pulls the pair's edges together
Nknq ck_qb ck_q vss vss nmos_lvt l=20n nfin=16 $ as the pmos
Nkpqb ck_q ck_qb vdd vdd pmos_lvt l=20n nfin=16 $ about as strong as the output stage, so it pulls the pair's edges together
Nknqb ck_q ck_qb vss vss nmos_lvt l=20n nfin=16 $ as the pmos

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
Ccapi0 capi0 vss {0.15f*wire}
Ccapi1 capi1 vss {0.15f*wire}
Ccapi2 capi2 vss {0.15f*wire}
Ccapi3 capi3 vss {0.15f*wire}
Ccapiu1 capiu1 vss {0.15f*wire}
Ccapiu2 capiu2 vss {0.15f*wire}
Ccapiu3 capiu3 vss {0.15f*wire}
Ctib tib vss {0.3f*wire}
Csib sib vss {0.15f*wire}
Cmidib midib vss {0.15f*wire}
Ccapib0 capib0 vss {0.15f*wire}
Ccapib1 capib1 vss {0.15f*wire}
Ccapib2 capib2 vss {0.15f*wire}
Ccapib3 capib3 vss {0.15f*wire}
Ccapibu1 capibu1 vss {0.15f*wire}
Ccapibu2 capibu2 vss {0.15f*wire}
Ccapibu3 capibu3 vss {0.15f*wire}
Ctq tq vss {0.3f*wire}
Csq sq vss {0.15f*wire}
Cmidq midq vss {0.15f*wire}
Ccapq0 capq0 vss {0.15f*wire}
Ccapq1 capq1 vss {0.15f*wire}
Ccapq2 capq2 vss {0.15f*wire}
Ccapq3 capq3 vss {0.15f*wire}
Ccapqu1 capqu1 vss {0.15f*wire}
Ccapqu2 capqu2 vss {0.15f*wire}
Ccapqu3 capqu3 vss {0.15f*wire}
Ctqb tqb vss {0.3f*wire}
Csqb sqb vss {0.15f*wire}
Cmidqb midqb vss {0.15f*wire}
Ccapqb0 capqb0 vss {0.15f*wire}
Ccapqb1 capqb1 vss {0.15f*wire}
Ccapqb2 capqb2 vss {0.15f*wire}
Ccapqb3 capqb3 vss {0.15f*wire}
Ccapqbu1 capqbu1 vss {0.15f*wire}
Ccapqbu2 capqbu2 vss {0.15f*wire}
Ccapqbu3 capqbu3 vss {0.15f*wire}
Cdi di vss {0.15f*wire}
Cdib dib vss {0.15f*wire}
Cdq dq vss {0.15f*wire}
Cdqb dqb vss {0.15f*wire}
Cwdivib divib vss {0.3f*wire}
Cwdivq divq vss {0.3f*wire}
Cwdivqb divqb vss {0.3f*wire}
Cunit1_up unit1_up vss {0.15f*wire}
Cunit1b unit1b vss {0.15f*wire}
Cunit1 unit1 vss {0.15f*wire}
Cunit2b unit2b vss {0.15f*wire}
Cunit2 unit2 vss {0.15f*wire}
Cunit3b unit3b vss {0.15f*wire}
Cunit3_down unit3_down vss {0.15f*wire}
Cunit3 unit3 vss {0.15f*wire}
.ends
