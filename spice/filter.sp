.subckt filter vctrl vdd vss
Rzero vctrl zero {6.1k*rscale} $ 6 MHz crossover at the measured 4.8 GHz/V and 23 uA
Cintegral zero vss {17.5p*cscale} $ zero at a quarter of the crossover
Cripple vctrl vss {1.17p*cscale} $ C1/15, pole at four times the crossover
.ends
