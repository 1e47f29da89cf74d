.subckt ring vctrl en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* header
* vctrl starves the ring through the stack, so Kvco is negative.
Nhfix vring vss vdd vdd pmos_slvt l=20n nfin=2 $ small floor current, sets the slow end of each band and keeps the ring running there
Nhtop hstack vctrl vdd vdd pmos_slvt l=20n nfin=32 $ most of the ring current, so each band spans 40 to 90 %; slvt stays above threshold at the slow end of the window
Nhbot vring vctrl hstack vdd pmos_slvt l=20n nfin=32 $ stacked for 40 nm against flicker

* main inverters
* slvt throughout, so that the starved ring keeps its gain near the slow end of the window
Nmp0 p5 p0 vring vdd pmos_slvt l=20n nfin=24 $ eight times the 3-fin first cut, for I-pair to Q-pair matching
Nmn0 p5 p0 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp1 p6 p1 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn1 p6 p1 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp2 p7 p2 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn2 p7 p2 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp3 p0 p3 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn3 p0 p3 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp4 p1 p4 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn4 p1 p4 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp5 p2 p5 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn5 p2 p5 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp6 p3 p6 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn6 p3 p6 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos
Nmp7 p4 p7 vring vdd pmos_slvt l=20n nfin=24 $ as Nmp0
Nmn7 p4 p7 vss vss nmos_slvt l=20n nfin=24 $ same fins as the pmos

* latches
Nlp0 p4 p0 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln0 p4 p0 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp1 p5 p1 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln1 p5 p1 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp2 p6 p2 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln2 p6 p2 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp3 p7 p3 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln3 p7 p3 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp4 p0 p4 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln4 p0 p4 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp5 p1 p5 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln5 p1 p5 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp6 p2 p6 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln6 p2 p6 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1
Nlp7 p3 p7 vring vdd pmos_slvt l=20n nfin=16 $ main to latch 1.5:1, so the common mode cannot latch
Nln7 p3 p7 vss vss nmos_slvt l=20n nfin=16 $ main to latch 1.5:1

* start control
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ drives one gate
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ drives one gate
Nhold0 p0 enb vss vss nmos_lvt l=20n nfin=8 $ holds p0 low against the starved main pmos
Nhold4 p4 en vdd vdd pmos_lvt l=20n nfin=8 $ holds p4 high against the main nmos

* band decoder
* line k connects its capacitors while the band code is below k.
Nnline1_1 line1 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline1_2 line1 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline1_3 line1 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline1_4 line1 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline1_1 line1_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline1_2 line1_p2 band2 line1_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline1_3 line1_p3 band1 line1_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline1_4 line1 band0 line1_p3 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline2_1 line2 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline2_2 line2 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline2_3 line2 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline2_1 line2_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline2_2 line2_p2 band2 line2_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline2_3 line2 band1 line2_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline3_1 line3 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline3_2 line3 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline3_3 line3 band1 line3_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline3_4 line3_n1 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline3_1 line3_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline3_2 line3_p2 band2 line3_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline3_3 line3 band1 line3_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline3_4 line3 band0 line3_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline4_1 line4 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline4_2 line4 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline4_1 line4_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline4_2 line4 band2 line4_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline5_1 line5 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline5_2 line5 band2 line5_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline5_3 line5_n1 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline5_4 line5_n1 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline5_1 line5_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline5_2 line5 band2 line5_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline5_3 line5_p2 band1 line5_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline5_4 line5 band0 line5_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline6_1 line6 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline6_2 line6 band2 line6_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline6_3 line6_n1 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline6_1 line6_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline6_2 line6 band2 line6_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline6_3 line6 band1 line6_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline7_1 line7 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline7_2 line7 band2 line7_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline7_3 line7_n1 band1 line7_n2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline7_4 line7_n2 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline7_1 line7_p1 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline7_2 line7 band2 line7_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline7_3 line7 band1 line7_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline7_4 line7 band0 line7_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline8_1 line8 band3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline8_1 line8 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline9_1 line9 band3 line9_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline9_2 line9_n1 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline9_3 line9_n1 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline9_4 line9_n1 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline9_1 line9 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline9_2 line9_p1 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline9_3 line9_p2 band1 line9_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline9_4 line9 band0 line9_p2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline10_1 line10 band3 line10_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline10_2 line10_n1 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline10_3 line10_n1 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline10_1 line10 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline10_2 line10_p1 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline10_3 line10 band1 line10_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline11_1 line11 band3 line11_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline11_2 line11_n1 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline11_3 line11_n1 band1 line11_n2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline11_4 line11_n2 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline11_1 line11 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline11_2 line11_p1 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline11_3 line11 band1 line11_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline11_4 line11 band0 line11_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline12_1 line12 band3 line12_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline12_2 line12_n1 band2 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline12_1 line12 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline12_2 line12 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline13_1 line13 band3 line13_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline13_2 line13_n1 band2 line13_n2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline13_3 line13_n2 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline13_4 line13_n2 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline13_1 line13 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline13_2 line13 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline13_3 line13_p1 band1 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline13_4 line13 band0 line13_p1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline14_1 line14 band3 line14_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline14_2 line14_n1 band2 line14_n2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline14_3 line14_n2 band1 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline14_1 line14 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline14_2 line14 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline14_3 line14 band1 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline15_1 line15 band3 line15_n1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline15_2 line15_n1 band2 line15_n2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline15_3 line15_n2 band1 line15_n3 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nnline15_4 line15_n3 band0 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline15_1 line15 band3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline15_2 line15 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline15_3 line15 band1 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Npline15_4 line15 band0 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size

* band bank
* line k is connected while the band code is below k. Its capacitance gives steps of equal frequency
* ratio (7.4 %) at the slow corner, from 5.3 GHz at band 15 to 1.2 GHz at band 0 over the window, and each
* switch is sized with its capacitor.
Xcap1_0 p0 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_1 p1 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_2 p2 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_3 p3 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_4 p4 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_5 p5 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_6 p6 line1 vdd vss bandcap c=2.19f fins=5
Xcap1_7 p7 line1 vdd vss bandcap c=2.19f fins=5
Xcap2_0 p0 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_1 p1 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_2 p2 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_3 p3 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_4 p4 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_5 p5 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_6 p6 line2 vdd vss bandcap c=2.04f fins=5
Xcap2_7 p7 line2 vdd vss bandcap c=2.04f fins=5
Xcap3_0 p0 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_1 p1 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_2 p2 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_3 p3 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_4 p4 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_5 p5 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_6 p6 line3 vdd vss bandcap c=1.90f fins=4
Xcap3_7 p7 line3 vdd vss bandcap c=1.90f fins=4
Xcap4_0 p0 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_1 p1 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_2 p2 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_3 p3 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_4 p4 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_5 p5 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_6 p6 line4 vdd vss bandcap c=1.77f fins=4
Xcap4_7 p7 line4 vdd vss bandcap c=1.77f fins=4
Xcap5_0 p0 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_1 p1 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_2 p2 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_3 p3 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_4 p4 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_5 p5 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_6 p6 line5 vdd vss bandcap c=1.64f fins=4
Xcap5_7 p7 line5 vdd vss bandcap c=1.64f fins=4
Xcap6_0 p0 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_1 p1 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_2 p2 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_3 p3 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_4 p4 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_5 p5 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_6 p6 line6 vdd vss bandcap c=1.53f fins=3
Xcap6_7 p7 line6 vdd vss bandcap c=1.53f fins=3
Xcap7_0 p0 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_1 p1 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_2 p2 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_3 p3 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_4 p4 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_5 p5 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_6 p6 line7 vdd vss bandcap c=1.43f fins=3
Xcap7_7 p7 line7 vdd vss bandcap c=1.43f fins=3
Xcap8_0 p0 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_1 p1 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_2 p2 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_3 p3 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_4 p4 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_5 p5 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_6 p6 line8 vdd vss bandcap c=1.33f fins=3
Xcap8_7 p7 line8 vdd vss bandcap c=1.33f fins=3
Xcap9_0 p0 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_1 p1 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_2 p2 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_3 p3 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_4 p4 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_5 p5 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_6 p6 line9 vdd vss bandcap c=1.24f fins=3
Xcap9_7 p7 line9 vdd vss bandcap c=1.24f fins=3
Xcap10_0 p0 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_1 p1 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_2 p2 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_3 p3 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_4 p4 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_5 p5 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_6 p6 line10 vdd vss bandcap c=1.15f fins=3
Xcap10_7 p7 line10 vdd vss bandcap c=1.15f fins=3
Xcap11_0 p0 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_1 p1 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_2 p2 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_3 p3 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_4 p4 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_5 p5 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_6 p6 line11 vdd vss bandcap c=1.07f fins=2
Xcap11_7 p7 line11 vdd vss bandcap c=1.07f fins=2
Xcap12_0 p0 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_1 p1 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_2 p2 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_3 p3 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_4 p4 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_5 p5 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_6 p6 line12 vdd vss bandcap c=1.00f fins=2
Xcap12_7 p7 line12 vdd vss bandcap c=1.00f fins=2
Xcap13_0 p0 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_1 p1 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_2 p2 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_3 p3 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_4 p4 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_5 p5 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_6 p6 line13 vdd vss bandcap c=0.93f fins=2
Xcap13_7 p7 line13 vdd vss bandcap c=0.93f fins=2
Xcap14_0 p0 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_1 p1 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_2 p2 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_3 p3 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_4 p4 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_5 p5 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_6 p6 line14 vdd vss bandcap c=0.87f fins=2
Xcap14_7 p7 line14 vdd vss bandcap c=0.87f fins=2
Xcap15_0 p0 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_1 p1 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_2 p2 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_3 p3 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_4 p4 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_5 p5 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_6 p6 line15 vdd vss bandcap c=0.81f fins=2
Xcap15_7 p7 line15 vdd vss bandcap c=0.81f fins=2

* fixed load
* sets band 15, the fastest, with every line off
Cfixed0 p0 vss {4.8f*cscale}
Cfixed1 p1 vss {4.8f*cscale}
Cfixed2 p2 vss {4.8f*cscale}
Cfixed3 p3 vss {4.8f*cscale}
Cfixed4 p4 vss {4.8f*cscale}
Cfixed5 p5 vss {4.8f*cscale}
Cfixed6 p6 vss {4.8f*cscale}
Cfixed7 p7 vss {4.8f*cscale}

* wire loads
Cvring vring vss {0.6f*wire} $ the supply rail of sixteen inverters
Chstack hstack vss {0.15f*wire}
Cenb enb vss {0.15f*wire}
Cline1 line1 vss {0.3f*wire}
Cline2 line2 vss {0.3f*wire}
Cline3 line3 vss {0.3f*wire}
Cline4 line4 vss {0.3f*wire}
Cline5 line5 vss {0.3f*wire}
Cline6 line6 vss {0.3f*wire}
Cline7 line7 vss {0.3f*wire}
Cline8 line8 vss {0.3f*wire}
Cline9 line9 vss {0.3f*wire}
Cline10 line10 vss {0.3f*wire}
Cline11 line11 vss {0.3f*wire}
Cline12 line12 vss {0.3f*wire}
Cline13 line13 vss {0.3f*wire}
Cline14 line14 vss {0.3f*wire}
Cline15 line15 vss {0.3f*wire}
Cline10_n1 line10_n1 vss {0.15f*wire}
Cline10_p1 line10_p1 vss {0.15f*wire}
Cline11_n1 line11_n1 vss {0.15f*wire}
Cline11_n2 line11_n2 vss {0.15f*wire}
Cline11_p1 line11_p1 vss {0.15f*wire}
Cline12_n1 line12_n1 vss {0.15f*wire}
Cline13_n1 line13_n1 vss {0.15f*wire}
Cline13_n2 line13_n2 vss {0.15f*wire}
Cline13_p1 line13_p1 vss {0.15f*wire}
Cline14_n1 line14_n1 vss {0.15f*wire}
Cline14_n2 line14_n2 vss {0.15f*wire}
Cline15_n1 line15_n1 vss {0.15f*wire}
Cline15_n2 line15_n2 vss {0.15f*wire}
Cline15_n3 line15_n3 vss {0.15f*wire}
Cline1_p1 line1_p1 vss {0.15f*wire}
Cline1_p2 line1_p2 vss {0.15f*wire}
Cline1_p3 line1_p3 vss {0.15f*wire}
Cline2_p1 line2_p1 vss {0.15f*wire}
Cline2_p2 line2_p2 vss {0.15f*wire}
Cline3_n1 line3_n1 vss {0.15f*wire}
Cline3_p1 line3_p1 vss {0.15f*wire}
Cline3_p2 line3_p2 vss {0.15f*wire}
Cline4_p1 line4_p1 vss {0.15f*wire}
Cline5_n1 line5_n1 vss {0.15f*wire}
Cline5_p1 line5_p1 vss {0.15f*wire}
Cline5_p2 line5_p2 vss {0.15f*wire}
Cline6_n1 line6_n1 vss {0.15f*wire}
Cline6_p1 line6_p1 vss {0.15f*wire}
Cline7_n1 line7_n1 vss {0.15f*wire}
Cline7_n2 line7_n2 vss {0.15f*wire}
Cline7_p1 line7_p1 vss {0.15f*wire}
Cline9_n1 line9_n1 vss {0.15f*wire}
Cline9_p1 line9_p1 vss {0.15f*wire}
Cline9_p2 line9_p2 vss {0.15f*wire}
.ends
