.subckt kunqgen ref_in bias_en ring_en pfd_en vhold_en rst band0 band1 band2 band3 p4 s0 s1
+ trim_iq_u1 trim_iq_u2 trim_iq_u3 trim_iq_u4 trim_iq_u5 trim_iq_u6 trim_iq_u7 trim_iq_b0 trim_iq_b1 trim_iq_b2 trim_iq_b3
+ trim_i_u1 trim_i_u2 trim_i_u3 trim_i_u4 trim_i_u5 trim_i_u6 trim_i_u7 trim_i_b0 trim_i_b1 trim_i_b2 trim_i_b3
+ trim_q_u1 trim_q_u2 trim_q_u3 trim_q_u4 trim_q_u5 trim_q_u6 trim_q_u7 trim_q_b0 trim_q_b1 trim_q_b2 trim_q_b3
+ qen qsel0 qsel1 chop
+ os_pb0 os_pb1 os_pb2 os_pb3 os_pb4 os_pb5 os_pb6 os_nb0 os_nb1 os_nb2 os_nb3 os_nb4 os_nb5 os_nb6
+ ck_i ck_q ck_ib ck_qb div lockwin qerr vctrl vdd vss

* reference and detector
xrefbuf ref_in ref vdd vss refbuf
xpfd ref div pfd_en up upb dn dnb lockwin vdd vss pfd
xpump up upb dn dnb nbias pbias vctrl vdd vss pump
xbias bias_en nbias pbias vhold_en vctrl vdd vss bias
xfilter vctrl vdd vss filter

* oscillator and buffers
xring vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring
xquadbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ trim_iq_u1 trim_iq_u2 trim_iq_u3 trim_iq_u4 trim_iq_u5 trim_iq_u6 trim_iq_u7 trim_iq_b0 trim_iq_b1 trim_iq_b2 trim_iq_b3
+ trim_i_u1 trim_i_u2 trim_i_u3 trim_i_u4 trim_i_u5 trim_i_u6 trim_i_u7 trim_i_b0 trim_i_b1 trim_i_b2 trim_i_b3
+ trim_q_u1 trim_q_u2 trim_q_u3 trim_q_u4 trim_q_u5 trim_q_u6 trim_q_u7 trim_q_b0 trim_q_b1 trim_q_b2 trim_q_b3
+ qen ck_i ck_q ck_ib ck_qb ck_div vdd vss quadbuf

* feedback divider
xprescaler ck_div mc prescaled vdd vss prescaler
xcounters prescaled p4 s0 s1 rst mc div vdd vss counters

* quadrature detector
xqdet ck_i ck_q ck_ib ck_qb qen qsel0 qsel1 vp vn vdd vss qdet
xcomparator vp vn ref chop
+ os_pb0 os_pb1 os_pb2 os_pb3 os_pb4 os_pb5 os_pb6 os_nb0 os_nb1 os_nb2 os_nb3 os_nb4 os_nb5 os_nb6
+ qerr vdd vss comparator

* wiring
Cref ref vss {0.6f*wire}
Cdiv div vss {0.3f*wire}
Cup up vss {0.3f*wire}
Cupb upb vss {0.3f*wire}
Cdn dn vss {0.3f*wire}
Cdnb dnb vss {0.3f*wire}
Cnbias nbias vss {0.3f*wire}
Cpbias pbias vss {0.3f*wire}
Cvctrl vctrl vss {0.6f*wire}
Cp0 ph0 vss {0.15f*wire}
Cp1 ph1 vss {0.15f*wire}
Cp2 ph2 vss {0.15f*wire}
Cp3 ph3 vss {0.15f*wire}
Cp4 ph4 vss {0.15f*wire}
Cp5 ph5 vss {0.15f*wire}
Cp6 ph6 vss {0.15f*wire}
Cp7 ph7 vss {0.15f*wire}
Cckdiv ck_div vss {0.3f*wire}
Cmc mc vss {0.3f*wire}
Cprescaled prescaled vss {0.3f*wire}
Cvp vp vss {0.15f*wire}
Cvn vn vss {0.15f*wire}
.ends kunqgen
