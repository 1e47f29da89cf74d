.subckt qdet ck_i ck_q ck_ib ck_qb en qsel0 qsel1 vp vn vdd vss

* enable
Npen enb en vdd vdd pmos_lvt l=20n nfin=8 $ drives the enable gates of all four latches
Nnen enb en vss vss nmos_lvt l=20n nfin=8
Cenb enb vss {0.3f*wire}

* edge-set latch, I to Q
Npon_en_iq up1_iq enb vdd vdd pmos_lvt l=20n nfin=32 $ three in series, wide enough to keep the set edge near the reset edge
Npon_r_iq up2_iq ck_q up1_iq vdd pmos_lvt l=20n nfin=32 $ phase pin, equal to the set pin of the other gate
Npon_f_iq on_iq off_iq up2_iq vdd pmos_lvt l=20n nfin=32 $ feedback next to the output because it switches last
Nnon_r_iq on_iq ck_q vss vss nmos_lvt l=20n nfin=16 $ four times the first cut's area, for the latch's share of the spacing budget
Nnon_f_iq on_iq off_iq vss vss nmos_lvt l=20n nfin=8 $ only holds the state
Nnon_en_iq on_iq enb vss vss nmos_lvt l=20n nfin=8 $ clears the latch while disabled
Npoff_en_iq up3_iq enb vdd vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_s_iq up4_iq ck_i up3_iq vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_f_iq off_iq on_iq up4_iq vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Nnoff_s_iq off_iq ck_i vss vss nmos_lvt l=20n nfin=16 $ mirror of the on gate
Nnoff_f_iq off_iq on_iq vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_en_iq off_iq enb vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Npbuf_iq onb_iq on_iq vdd vdd pmos_lvt l=20n nfin=4 $ small against the latch
Nnbuf_iq onb_iq on_iq vss vss nmos_lvt l=20n nfin=4 $ as the pmos
Npdrv_iq drive_iq onb_iq vdd vdd pmos_lvt l=20n nfin=8 $ drives three gates and the 40 k filter resistor
Nndrv_iq drive_iq onb_iq vss vss nmos_lvt l=20n nfin=8 $ as the p side, so rise and fall weigh alike
Cup1_iq up1_iq vss {0.15f*wire}
Cup2_iq up2_iq vss {0.15f*wire}
Cup3_iq up3_iq vss {0.15f*wire}
Cup4_iq up4_iq vss {0.15f*wire}
Con_iq on_iq vss {0.15f*wire}
Coff_iq off_iq vss {0.15f*wire}
Conb_iq onb_iq vss {0.15f*wire}
Cdrive_iq drive_iq vss {0.15f*wire}

* edge-set latch, Ib to Qb
Npon_en_ibqb up1_ibqb enb vdd vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_r_ibqb up2_ibqb ck_qb up1_ibqb vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_f_ibqb on_ibqb off_ibqb up2_ibqb vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Nnon_r_ibqb on_ibqb ck_qb vss vss nmos_lvt l=20n nfin=16 $ matched to the I to Q latch
Nnon_f_ibqb on_ibqb off_ibqb vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_en_ibqb on_ibqb enb vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npoff_en_ibqb up3_ibqb enb vdd vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_s_ibqb up4_ibqb ck_ib up3_ibqb vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_f_ibqb off_ibqb on_ibqb up4_ibqb vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Nnoff_s_ibqb off_ibqb ck_ib vss vss nmos_lvt l=20n nfin=16 $ mirror of the on gate
Nnoff_f_ibqb off_ibqb on_ibqb vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_en_ibqb off_ibqb enb vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Npbuf_ibqb onb_ibqb on_ibqb vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnbuf_ibqb onb_ibqb on_ibqb vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Npdrv_ibqb drive_ibqb onb_ibqb vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nndrv_ibqb drive_ibqb onb_ibqb vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Cup1_ibqb up1_ibqb vss {0.15f*wire}
Cup2_ibqb up2_ibqb vss {0.15f*wire}
Cup3_ibqb up3_ibqb vss {0.15f*wire}
Cup4_ibqb up4_ibqb vss {0.15f*wire}
Con_ibqb on_ibqb vss {0.15f*wire}
Coff_ibqb off_ibqb vss {0.15f*wire}
Conb_ibqb onb_ibqb vss {0.15f*wire}
Cdrive_ibqb drive_ibqb vss {0.15f*wire}

* edge-set latch, Q to Ib
Npon_en_qib up1_qib enb vdd vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_r_qib up2_qib ck_ib up1_qib vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_f_qib on_qib off_qib up2_qib vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Nnon_r_qib on_qib ck_ib vss vss nmos_lvt l=20n nfin=16 $ matched to the I to Q latch
Nnon_f_qib on_qib off_qib vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_en_qib on_qib enb vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npoff_en_qib up3_qib enb vdd vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_s_qib up4_qib ck_q up3_qib vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_f_qib off_qib on_qib up4_qib vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Nnoff_s_qib off_qib ck_q vss vss nmos_lvt l=20n nfin=16 $ mirror of the on gate
Nnoff_f_qib off_qib on_qib vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_en_qib off_qib enb vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Npbuf_qib onb_qib on_qib vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnbuf_qib onb_qib on_qib vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Npdrv_qib drive_qib onb_qib vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nndrv_qib drive_qib onb_qib vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Cup1_qib up1_qib vss {0.15f*wire}
Cup2_qib up2_qib vss {0.15f*wire}
Cup3_qib up3_qib vss {0.15f*wire}
Cup4_qib up4_qib vss {0.15f*wire}
Con_qib on_qib vss {0.15f*wire}
Coff_qib off_qib vss {0.15f*wire}
Conb_qib onb_qib vss {0.15f*wire}
Cdrive_qib drive_qib vss {0.15f*wire}

* edge-set latch, Qb to I
Npon_en_qbi up1_qbi enb vdd vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_r_qbi up2_qbi ck_i up1_qbi vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Npon_f_qbi on_qbi off_qbi up2_qbi vdd pmos_lvt l=20n nfin=32 $ matched to the I to Q latch
Nnon_r_qbi on_qbi ck_i vss vss nmos_lvt l=20n nfin=16 $ matched to the I to Q latch
Nnon_f_qbi on_qbi off_qbi vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_en_qbi on_qbi enb vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npoff_en_qbi up3_qbi enb vdd vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_s_qbi up4_qbi ck_qb up3_qbi vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Npoff_f_qbi off_qbi on_qbi up4_qbi vdd pmos_lvt l=20n nfin=32 $ mirror of the on gate
Nnoff_s_qbi off_qbi ck_qb vss vss nmos_lvt l=20n nfin=16 $ mirror of the on gate
Nnoff_f_qbi off_qbi on_qbi vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_en_qbi off_qbi enb vss vss nmos_lvt l=20n nfin=8 $ mirror of the on gate
Npbuf_qbi onb_qbi on_qbi vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnbuf_qbi onb_qbi on_qbi vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Npdrv_qbi drive_qbi onb_qbi vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nndrv_qbi drive_qbi onb_qbi vss vss nmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Cup1_qbi up1_qbi vss {0.15f*wire}
Cup2_qbi up2_qbi vss {0.15f*wire}
Cup3_qbi up3_qbi vss {0.15f*wire}
Cup4_qbi up4_qbi vss {0.15f*wire}
Con_qbi on_qbi vss {0.15f*wire}
Coff_qbi off_qbi vss {0.15f*wire}
Conb_qbi onb_qbi vss {0.15f*wire}
Cdrive_qbi drive_qbi vss {0.15f*wire}

* pairing
* The drive nodes reach the set resistors through transmission gates. qsel 0 compares a + c with b + d,
* 1 a + b with c + d, 2 b + c with d + a and 3 a + c with a + c, where a to d are the I to Q, Q to Ib,
* Ib to Qb and Qb to I latches. Every drive node loads three gates, one of them a dummy on Qb to I.
Npsel0 qsel0b qsel0 vdd vdd pmos_lvt l=20n nfin=2
Nnsel0 qsel0b qsel0 vss vss nmos_lvt l=20n nfin=2
Npsel1 qsel1b qsel1 vdd vdd pmos_lvt l=20n nfin=2
Nnsel1 qsel1b qsel1 vss vss nmos_lvt l=20n nfin=2
Nps1a s1_up qsel0b vdd vdd pmos_lvt l=20n nfin=2
Nps1b s1 qsel1 s1_up vdd pmos_lvt l=20n nfin=2
Nns1a s1 qsel0b vss vss nmos_lvt l=20n nfin=1
Nns1b s1 qsel1 vss vss nmos_lvt l=20n nfin=1
Nps1inv s1b s1 vdd vdd pmos_lvt l=20n nfin=2
Nns1inv s1b s1 vss vss nmos_lvt l=20n nfin=2
Nps2a s2_up qsel0 vdd vdd pmos_lvt l=20n nfin=2
Nps2b s2 qsel1b s2_up vdd pmos_lvt l=20n nfin=2
Nns2a s2 qsel0 vss vss nmos_lvt l=20n nfin=1
Nns2b s2 qsel1b vss vss nmos_lvt l=20n nfin=1
Nps2inv s2b s2 vdd vdd pmos_lvt l=20n nfin=2
Nns2inv s2b s2 vss vss nmos_lvt l=20n nfin=2
Nps3a s3_up qsel0b vdd vdd pmos_lvt l=20n nfin=2
Nps3b s3 qsel1b s3_up vdd pmos_lvt l=20n nfin=2
Nns3a s3 qsel0b vss vss nmos_lvt l=20n nfin=1
Nns3b s3 qsel1b vss vss nmos_lvt l=20n nfin=1
Nps3inv s3b s3 vdd vdd pmos_lvt l=20n nfin=2
Nns3inv s3b s3 vss vss nmos_lvt l=20n nfin=2
Nps0a s0_up qsel0 vdd vdd pmos_lvt l=20n nfin=2
Nps0b s0 qsel1 s0_up vdd pmos_lvt l=20n nfin=2
Nns0a s0 qsel0 vss vss nmos_lvt l=20n nfin=1
Nns0b s0 qsel1 vss vss nmos_lvt l=20n nfin=1
Nps0inv s0b s0 vdd vdd pmos_lvt l=20n nfin=2
Nns0inv s0b s0 vss vss nmos_lvt l=20n nfin=2

* first p-side resistor: a, or b at qsel 2
Nntg_a_p1 drive_iq s2b set_p1 vss nmos_lvt l=20n nfin=4 $ a few kohm, small against the 40 k set resistor
Nptg_a_p1 drive_iq s2 set_p1 vdd pmos_lvt l=20n nfin=4
Nntg_b_p1 drive_qib s2 set_p1 vss nmos_lvt l=20n nfin=4
Nptg_b_p1 drive_qib s2b set_p1 vdd pmos_lvt l=20n nfin=4

* second p-side resistor: c, or b at qsel 1
Nntg_c_p2 drive_ibqb s1b set_p2 vss nmos_lvt l=20n nfin=4
Nptg_c_p2 drive_ibqb s1 set_p2 vdd pmos_lvt l=20n nfin=4
Nntg_b_p2 drive_qib s1 set_p2 vss nmos_lvt l=20n nfin=4
Nptg_b_p2 drive_qib s1b set_p2 vdd pmos_lvt l=20n nfin=4

* first n-side resistor: b, c, d or a at qsel 0 to 3
Nntg_b_n1 drive_qib s0 set_n1 vss nmos_lvt l=20n nfin=4
Nptg_b_n1 drive_qib s0b set_n1 vdd pmos_lvt l=20n nfin=4
Nntg_c_n1 drive_ibqb s1 set_n1 vss nmos_lvt l=20n nfin=4
Nptg_c_n1 drive_ibqb s1b set_n1 vdd pmos_lvt l=20n nfin=4
Nntg_d_n1 drive_qbi s2 set_n1 vss nmos_lvt l=20n nfin=4
Nptg_d_n1 drive_qbi s2b set_n1 vdd pmos_lvt l=20n nfin=4
Nntg_a_n1 drive_iq s3 set_n1 vss nmos_lvt l=20n nfin=4
Nptg_a_n1 drive_iq s3b set_n1 vdd pmos_lvt l=20n nfin=4

* second n-side resistor: d at qsel 0 and 1, a at 2, c at 3
Nntg_d_n2 drive_qbi qsel1b set_n2 vss nmos_lvt l=20n nfin=4
Nptg_d_n2 drive_qbi qsel1 set_n2 vdd pmos_lvt l=20n nfin=4
Nntg_a_n2 drive_iq s2 set_n2 vss nmos_lvt l=20n nfin=4
Nptg_a_n2 drive_iq s2b set_n2 vdd pmos_lvt l=20n nfin=4
Nntg_c_n2 drive_ibqb s3 set_n2 vss nmos_lvt l=20n nfin=4
Nptg_c_n2 drive_ibqb s3b set_n2 vdd pmos_lvt l=20n nfin=4
Nndummy drive_qbi vss dummy vss nmos_lvt l=20n nfin=4 $ off, so that Qb to I loads three gates as the others
Npdummy drive_qbi vdd dummy vdd pmos_lvt l=20n nfin=4

Cwqsel0b qsel0b vss {0.15f*wire}
Cwqsel1b qsel1b vss {0.15f*wire}
Cws0_up s0_up vss {0.15f*wire}
Cws0 s0 vss {0.15f*wire}
Cws0b s0b vss {0.15f*wire}
Cws1_up s1_up vss {0.15f*wire}
Cws1 s1 vss {0.15f*wire}
Cws1b s1b vss {0.15f*wire}
Cws2_up s2_up vss {0.15f*wire}
Cws2 s2 vss {0.15f*wire}
Cws2b s2b vss {0.15f*wire}
Cws3_up s3_up vss {0.15f*wire}
Cws3 s3 vss {0.15f*wire}
Cws3b s3b vss {0.15f*wire}
Cwset_p1 set_p1 vss {0.15f*wire}
Cwset_p2 set_p2 vss {0.15f*wire}
Cwset_n1 set_n1 vss {0.15f*wire}
Cwset_n2 set_n2 vss {0.15f*wire}
Cwdummy dummy vss {0.15f*wire}

* two-pole filters
* The second pole keeps the ring-rate ripple out of the sample, which the comparator takes at a fixed phase once
* the loop is locked. At qsel 1 and 2 each side runs at the clock rate itself, so the pole sits at 3.2 ns.
Rset_p1 set_p1 mid_p {40k*rscale}
Rset_p2 set_p2 mid_p {40k*rscale}
Cmid_p mid_p vss {160f*cscale}
Rout_p mid_p vp {40k*rscale}
Cout_p vp vss {80f*cscale}
Rset_n1 set_n1 mid_n {40k*rscale}
Rset_n2 set_n2 mid_n {40k*rscale}
Cmid_n mid_n vss {160f*cscale}
Rout_n mid_n vn {40k*rscale}
Cout_n vn vss {80f*cscale}
Cwire_mid_p mid_p vss {0.15f*wire}
Cwire_mid_n mid_n vss {0.15f*wire}
.ends
