.subckt trimbank node u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 vss

* binary bits
* Each capacitor is enlarged for the share that its plate's wire keeps when the switch is off, so that the
* elements step by 1, 2, 4, 8 and 16 times 0.0725 fF. Twice these steps loaded the chain so heavily that
* its first node no longer swung fully at 4.5 GHz at slow, and the duty spread with mismatch.
Nswb0 plateb0 b0 vss vss nmos_lvt l=20n nfin=1 $ fins in proportion to the step down to one fin, so the elements share one time constant
Cb0 node plateb0 {0.147f*cscale}
Nswb1 plateb1 b1 vss vss nmos_lvt l=20n nfin=1
Cb1 node plateb1 {0.237f*cscale}
Nswb2 plateb2 b2 vss vss nmos_lvt l=20n nfin=2
Cb2 node plateb2 {0.399f*cscale}
Nswb3 plateb3 b3 vss vss nmos_lvt l=20n nfin=4
Cb3 node plateb3 {0.704f*cscale}

* thermometer units
Nswu1 plateu1 u1 vss vss nmos_lvt l=20n nfin=8
Cu1 node plateu1 {1.294f*cscale}
Nswu2 plateu2 u2 vss vss nmos_lvt l=20n nfin=8
Cu2 node plateu2 {1.294f*cscale}
Nswu3 plateu3 u3 vss vss nmos_lvt l=20n nfin=8
Cu3 node plateu3 {1.294f*cscale}
Nswu4 plateu4 u4 vss vss nmos_lvt l=20n nfin=8
Cu4 node plateu4 {1.294f*cscale}
Nswu5 plateu5 u5 vss vss nmos_lvt l=20n nfin=8
Cu5 node plateu5 {1.294f*cscale}
Nswu6 plateu6 u6 vss vss nmos_lvt l=20n nfin=8
Cu6 node plateu6 {1.294f*cscale}
Nswu7 plateu7 u7 vss vss nmos_lvt l=20n nfin=8
Cu7 node plateu7 {1.294f*cscale}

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
