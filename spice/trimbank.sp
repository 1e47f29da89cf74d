.subckt trimbank node u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 vss

* binary bits
* Each capacitor is enlarged for the share that its plate's wire keeps when the switch is off, so that the
* elements step by 1, 2, 4, 8 and 16 times 0.145 fF.
Nswb0 plateb0 b0 vss vss nmos_lvt l=20n nfin=1 $ fins in proportion to the step, so every element has one time constant
Cb0 node plateb0 {0.237f*cscale}
Nswb1 plateb1 b1 vss vss nmos_lvt l=20n nfin=2
Cb1 node plateb1 {0.399f*cscale}
Nswb2 plateb2 b2 vss vss nmos_lvt l=20n nfin=4
Cb2 node plateb2 {0.704f*cscale}
Nswb3 plateb3 b3 vss vss nmos_lvt l=20n nfin=8
Cb3 node plateb3 {1.294f*cscale}

* thermometer units
Nswu1 plateu1 u1 vss vss nmos_lvt l=20n nfin=16
Cu1 node plateu1 {2.461f*cscale}
Nswu2 plateu2 u2 vss vss nmos_lvt l=20n nfin=16
Cu2 node plateu2 {2.461f*cscale}
Nswu3 plateu3 u3 vss vss nmos_lvt l=20n nfin=16
Cu3 node plateu3 {2.461f*cscale}
Nswu4 plateu4 u4 vss vss nmos_lvt l=20n nfin=16
Cu4 node plateu4 {2.461f*cscale}
Nswu5 plateu5 u5 vss vss nmos_lvt l=20n nfin=16
Cu5 node plateu5 {2.461f*cscale}
Nswu6 plateu6 u6 vss vss nmos_lvt l=20n nfin=16
Cu6 node plateu6 {2.461f*cscale}
Nswu7 plateu7 u7 vss vss nmos_lvt l=20n nfin=16
Cu7 node plateu7 {2.461f*cscale}

* wire loads
Cwb0 plateb0 vss {0.15f*wire}
Cwb1 plateb1 vss {0.15f*wire}
Cwb2 plateb2 vss {0.15f*wire}
Cwb3 plateb3 vss {0.15f*wire}
Cwu1 plateu1 vss {0.15f*wire}
Cwu2 plateu2 vss {0.15f*wire}
Cwu3 plateu3 vss {0.15f*wire}
Cwu4 plateu4 vss {0.15f*wire}
Cwu5 plateu5 vss {0.15f*wire}
Cwu6 plateu6 vss {0.15f*wire}
Cwu7 plateu7 vss {0.15f*wire}
.ends
