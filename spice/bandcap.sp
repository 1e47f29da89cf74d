.subckt bandcap node bit vdd vss c=0.2f fins=1
Nsw node bit plate vss nmos_slvt l=20n nfin={fins} $ sized with the capacitor, slvt so that it stays on near the top of the swing
Cbank plate vss {c*cscale}
Cplate plate vss {0.15f*wire}
.ends
