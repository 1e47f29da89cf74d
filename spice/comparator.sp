.subckt comparator vp vn clk chop os_pb0 os_pb1 os_pb2 os_pb3 os_pb4 os_pb5 os_pb6
+ os_nb0 os_nb1 os_nb2 os_nb3 os_nb4 os_nb5 os_nb6 q vdd vss

* clock and chop
Npclk clkb clk vdd vdd pmos_lvt l=20n nfin=8 $ drives the tail and four reset devices
Nnclk clkb clk vss vss nmos_lvt l=20n nfin=8 $ matched to the p side
Npchop chopb chop vdd vdd pmos_lvt l=20n nfin=1 $ static during a decision
Nnchop chopb chop vss vss nmos_lvt l=20n nfin=1 $ static during a decision
Cclkb clkb vss {0.3f*wire}
Cchopb chopb vss {0.3f*wire}

* input swap
* The detector's common mode is near 0.2 V, so nmos switches alone pass it.
Nnin_pl gate_left chopb vp vss nmos_lvt l=20n nfin=8 $ eight fins, so the kickback settles through either path alike and chopping cancels it
Nnin_nl gate_left chop vn vss nmos_lvt l=20n nfin=8 $ equal to the straight switch
Nnin_nr gate_right chopb vn vss nmos_lvt l=20n nfin=8 $ equal to the straight switch
Nnin_pr gate_right chop vp vss nmos_lvt l=20n nfin=8 $ equal to the straight switch
Cgate_left gate_left vss {0.15f*wire}
Cgate_right gate_right vss {0.15f*wire}

* strongarm latch
Nptail tail clkb vdd vdd pmos_lvt l=20n nfin=24 $ as wide as one input device
Npin_left drain_left gate_left tail vdd pmos_lvt l=20n nfin=24 $ 4.3 mV sigma for the pair, so the chopped searches stay well inside the trim
Npin_right drain_right gate_right tail vdd pmos_lvt l=20n nfin=24 $ matched to the left input
Nplatch_left out_left out_right drain_left vdd pmos_lvt l=20n nfin=8 $ a third of the input, so the pair sets most of the offset
Nplatch_right out_right out_left drain_right vdd pmos_lvt l=20n nfin=8 $ matched to the left
Nnlatch_left out_left out_right vss vss nmos_lvt l=20n nfin=8 $ regenerates against the p latch
Nnlatch_right out_right out_left vss vss nmos_lvt l=20n nfin=8 $ matched to the left
Nnreset_out_left out_left clkb vss vss nmos_lvt l=20n nfin=4 $ clears the output within the low half of clk
Nnreset_out_right out_right clkb vss vss nmos_lvt l=20n nfin=4 $ matched to the left
Nnreset_drain_left drain_left clkb vss vss nmos_lvt l=20n nfin=4 $ clears the input drain, so no memory of the last decision
Nnreset_drain_right drain_right clkb vss vss nmos_lvt l=20n nfin=4 $ matched to the left
Ctail tail vss {0.15f*wire}
Cdrain_left drain_left vss {0.15f*wire}
Cdrain_right drain_right vss {0.15f*wire}
Cout_left out_left vss {0.15f*wire}
Cout_right out_right vss {0.15f*wire}

* offset trim
* Each element is an nmos capacitor from an input drain to its control line, larger while the line is low.
* The lines are active low. A positive code loads the right drain, so that q = 1 becomes less likely, and a
* negative code the left. The elements that are off load both drains alike. With the lines tied to the rails a
* step is about 0.35 to 0.43 mV near code 0 and code 127 moves the threshold by 36 to 44 mV over the corners;
* the upper lines carry less than their binary weight. Each element charges through its line during a
* decision, so a line driven through a resistance moves the threshold less.
Ntrim_right0 os_pb0 drain_right os_pb0 vss nmos_lvt l=20n nfin=1
Ntrim_right1 os_pb1 drain_right os_pb1 vss nmos_lvt l=20n nfin=2
Ntrim_right2 os_pb2 drain_right os_pb2 vss nmos_lvt l=20n nfin=4
Ntrim_right3 os_pb3 drain_right os_pb3 vss nmos_lvt l=20n nfin=8
Ntrim_right4 os_pb4 drain_right os_pb4 vss nmos_lvt l=20n nfin=16
Ntrim_right5 os_pb5 drain_right os_pb5 vss nmos_lvt l=20n nfin=32
Ntrim_right6 os_pb6 drain_right os_pb6 vss nmos_lvt l=20n nfin=64
Ntrim_left0 os_nb0 drain_left os_nb0 vss nmos_lvt l=20n nfin=1
Ntrim_left1 os_nb1 drain_left os_nb1 vss nmos_lvt l=20n nfin=2
Ntrim_left2 os_nb2 drain_left os_nb2 vss nmos_lvt l=20n nfin=4
Ntrim_left3 os_nb3 drain_left os_nb3 vss nmos_lvt l=20n nfin=8
Ntrim_left4 os_nb4 drain_left os_nb4 vss nmos_lvt l=20n nfin=16
Ntrim_left5 os_nb5 drain_left os_nb5 vss nmos_lvt l=20n nfin=32
Ntrim_left6 os_nb6 drain_left os_nb6 vss nmos_lvt l=20n nfin=64

* output swap
* Both latch outputs are low while clk is low, so set and reset may be swapped there without a glitch.
Nnset_r set chopb out_right vss nmos_lvt l=20n nfin=4 $ four fins, so the swap loads both outputs alike within the mismatch
Npset_r set chop out_right vdd pmos_lvt l=20n nfin=4 $ as the nmos
Nnset_l set chop out_left vss nmos_lvt l=20n nfin=4 $ equal to the straight switch
Npset_l set chopb out_left vdd pmos_lvt l=20n nfin=4 $ equal to the straight switch
Nnreset_l reset chopb out_left vss nmos_lvt l=20n nfin=4 $ equal to the straight switch
Npreset_l reset chop out_left vdd pmos_lvt l=20n nfin=4 $ equal to the straight switch
Nnreset_r reset chop out_right vss nmos_lvt l=20n nfin=4 $ equal to the straight switch
Npreset_r reset chopb out_right vdd pmos_lvt l=20n nfin=4 $ equal to the straight switch
Cset set vss {0.15f*wire}
Creset reset vss {0.15f*wire}

* sr latch
Nphold_a hold_up reset vdd vdd pmos_lvt l=20n nfin=2 $ two in series
Nphold_b hold hold_b hold_up vdd pmos_lvt l=20n nfin=2 $ two in series
Nnhold_r hold reset vss vss nmos_lvt l=20n nfin=1 $ minimum
Nnhold_f hold hold_b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nphold_c hold_b_up set vdd vdd pmos_lvt l=20n nfin=2 $ two in series
Nphold_d hold_b hold hold_b_up vdd pmos_lvt l=20n nfin=2 $ two in series
Nnhold_s hold_b set vss vss nmos_lvt l=20n nfin=1 $ minimum
Nnhold_f2 hold_b hold vss vss nmos_lvt l=20n nfin=1 $ minimum
Chold_up hold_up vss {0.15f*wire}
Chold hold vss {0.15f*wire}
Chold_b_up hold_b_up vss {0.15f*wire}
Chold_b hold_b vss {0.15f*wire}

* output
Npq q hold_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic pin
Nnq q hold_b vss vss nmos_lvt l=20n nfin=2 $ matched to the p side
.ends
