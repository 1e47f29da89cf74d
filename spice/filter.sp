.subckt filter vctrl vdd vss
Rzero vctrl zero {2.2k*rscale} $ 5.9 MHz crossover at N = 18 with 23.3 uA and 13.15 GHz/V (loop bench ring fit at tt, band 11): R = 2 pi N fc / (Icp Kvco)
Cintegral zero vss {54p*cscale} $ zero at fc/4.5, so that the phase margin stays above 55 degrees from 4.2 to 9.5 MHz crossover over the corners
Cripple vctrl vss {1.8p*cscale} $ C1/30, ripple pole near 40 MHz, six times below the reference
.ends
