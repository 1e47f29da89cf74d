.subckt qdet ck_i ck_q ck_ib ck_qb en vp vn vdd vss

* enable
Npen enb en vdd vdd pmos_lvt l=20n nfin=4 $ drives the enable gates of all four latches
Nnen enb en vss vss nmos_lvt l=20n nfin=4 $ matched to the p side
Cenb enb vss {0.3f*wire}

* edge-set latch, I to Q
Npon_en_iq up1_iq enb vdd vdd pmos_lvt l=20n nfin=8 $ three in series, so eight fins to keep the set edge near the reset edge
Npon_r_iq up2_iq ck_q up1_iq vdd pmos_lvt l=20n nfin=8 $ phase pin, equal to the set pin of the other gate
Npon_f_iq on_iq off_iq up2_iq vdd pmos_lvt l=20n nfin=8 $ feedback next to the output because it switches last
Nnon_r_iq on_iq ck_q vss vss nmos_lvt l=20n nfin=4 $ the reset edge is one pulldown, four fins keep it quick
Nnon_f_iq on_iq off_iq vss vss nmos_lvt l=20n nfin=2 $ only holds the state
Nnon_en_iq on_iq enb vss vss nmos_lvt l=20n nfin=2 $ clears the latch while disabled
Npoff_en_iq up3_iq enb vdd vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_s_iq up4_iq ck_i up3_iq vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_f_iq off_iq on_iq up4_iq vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_s_iq off_iq ck_i vss vss nmos_lvt l=20n nfin=4 $ mirror of the on gate
Nnoff_f_iq off_iq on_iq vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Nnoff_en_iq off_iq enb vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Npbuf_iq onb_iq on_iq vdd vdd pmos_lvt l=20n nfin=2 $ twice minimum for matching, still small against the latch
Nnbuf_iq onb_iq on_iq vss vss nmos_lvt l=20n nfin=2 $ as the pmos
Npdrv_iq drive_iq onb_iq vdd vdd pmos_lvt l=20n nfin=4 $ on-resistance well below the 40 k filter resistor, four fins for matching
Nndrv_iq drive_iq onb_iq vss vss nmos_lvt l=20n nfin=4 $ as the p side, so rise and fall weigh alike
Cup1_iq up1_iq vss {0.15f*wire}
Cup2_iq up2_iq vss {0.15f*wire}
Cup3_iq up3_iq vss {0.15f*wire}
Cup4_iq up4_iq vss {0.15f*wire}
Con_iq on_iq vss {0.15f*wire}
Coff_iq off_iq vss {0.15f*wire}
Conb_iq onb_iq vss {0.15f*wire}
Cdrive_iq drive_iq vss {0.15f*wire}

* edge-set latch, Ib to Qb
Npon_en_ibqb up1_ibqb enb vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_r_ibqb up2_ibqb ck_qb up1_ibqb vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_f_ibqb on_ibqb off_ibqb up2_ibqb vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_r_ibqb on_ibqb ck_qb vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnon_f_ibqb on_ibqb off_ibqb vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnon_en_ibqb on_ibqb enb vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npoff_en_ibqb up3_ibqb enb vdd vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_s_ibqb up4_ibqb ck_ib up3_ibqb vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_f_ibqb off_ibqb on_ibqb up4_ibqb vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_s_ibqb off_ibqb ck_ib vss vss nmos_lvt l=20n nfin=4 $ mirror of the on gate
Nnoff_f_ibqb off_ibqb on_ibqb vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Nnoff_en_ibqb off_ibqb enb vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Npbuf_ibqb onb_ibqb on_ibqb vdd vdd pmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnbuf_ibqb onb_ibqb on_ibqb vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npdrv_ibqb drive_ibqb onb_ibqb vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nndrv_ibqb drive_ibqb onb_ibqb vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Cup1_ibqb up1_ibqb vss {0.15f*wire}
Cup2_ibqb up2_ibqb vss {0.15f*wire}
Cup3_ibqb up3_ibqb vss {0.15f*wire}
Cup4_ibqb up4_ibqb vss {0.15f*wire}
Con_ibqb on_ibqb vss {0.15f*wire}
Coff_ibqb off_ibqb vss {0.15f*wire}
Conb_ibqb onb_ibqb vss {0.15f*wire}
Cdrive_ibqb drive_ibqb vss {0.15f*wire}

* edge-set latch, Q to Ib
Npon_en_qib up1_qib enb vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_r_qib up2_qib ck_ib up1_qib vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_f_qib on_qib off_qib up2_qib vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_r_qib on_qib ck_ib vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnon_f_qib on_qib off_qib vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnon_en_qib on_qib enb vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npoff_en_qib up3_qib enb vdd vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_s_qib up4_qib ck_q up3_qib vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_f_qib off_qib on_qib up4_qib vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_s_qib off_qib ck_q vss vss nmos_lvt l=20n nfin=4 $ mirror of the on gate
Nnoff_f_qib off_qib on_qib vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Nnoff_en_qib off_qib enb vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Npbuf_qib onb_qib on_qib vdd vdd pmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnbuf_qib onb_qib on_qib vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npdrv_qib drive_qib onb_qib vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nndrv_qib drive_qib onb_qib vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Cup1_qib up1_qib vss {0.15f*wire}
Cup2_qib up2_qib vss {0.15f*wire}
Cup3_qib up3_qib vss {0.15f*wire}
Cup4_qib up4_qib vss {0.15f*wire}
Con_qib on_qib vss {0.15f*wire}
Coff_qib off_qib vss {0.15f*wire}
Conb_qib onb_qib vss {0.15f*wire}
Cdrive_qib drive_qib vss {0.15f*wire}

* edge-set latch, Qb to I
Npon_en_qbi up1_qbi enb vdd vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_r_qbi up2_qbi ck_i up1_qbi vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Npon_f_qbi on_qbi off_qbi up2_qbi vdd pmos_lvt l=20n nfin=8 $ matched to the I to Q latch
Nnon_r_qbi on_qbi ck_i vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nnon_f_qbi on_qbi off_qbi vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnon_en_qbi on_qbi enb vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npoff_en_qbi up3_qbi enb vdd vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_s_qbi up4_qbi ck_qb up3_qbi vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Npoff_f_qbi off_qbi on_qbi up4_qbi vdd pmos_lvt l=20n nfin=8 $ mirror of the on gate
Nnoff_s_qbi off_qbi ck_qb vss vss nmos_lvt l=20n nfin=4 $ mirror of the on gate
Nnoff_f_qbi off_qbi on_qbi vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Nnoff_en_qbi off_qbi enb vss vss nmos_lvt l=20n nfin=2 $ mirror of the on gate
Npbuf_qbi onb_qbi on_qbi vdd vdd pmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Nnbuf_qbi onb_qbi on_qbi vss vss nmos_lvt l=20n nfin=2 $ matched to the I to Q latch
Npdrv_qbi drive_qbi onb_qbi vdd vdd pmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Nndrv_qbi drive_qbi onb_qbi vss vss nmos_lvt l=20n nfin=4 $ matched to the I to Q latch
Cup1_qbi up1_qbi vss {0.15f*wire}
Cup2_qbi up2_qbi vss {0.15f*wire}
Cup3_qbi up3_qbi vss {0.15f*wire}
Cup4_qbi up4_qbi vss {0.15f*wire}
Con_qbi on_qbi vss {0.15f*wire}
Coff_qbi off_qbi vss {0.15f*wire}
Conb_qbi onb_qbi vss {0.15f*wire}
Cdrive_qbi drive_qbi vss {0.15f*wire}

* two-pole filters
* The second pole keeps the ring-rate ripple out of the sample, which the comparator takes at a fixed phase once the loop is locked.
Rset_iq drive_iq mid_p {40k*rscale}
Rset_ibqb drive_ibqb mid_p {40k*rscale}
Cmid_p mid_p vss {160f*cscale}
Rout_p mid_p vp {40k*rscale}
Cout_p vp vss {40f*cscale}
Rset_qib drive_qib mid_n {40k*rscale}
Rset_qbi drive_qbi mid_n {40k*rscale}
Cmid_n mid_n vss {160f*cscale}
Rout_n mid_n vn {40k*rscale}
Cout_n vn vss {40f*cscale}
Cwire_mid_p mid_p vss {0.15f*wire}
Cwire_mid_n mid_n vss {0.15f*wire}
.ends
