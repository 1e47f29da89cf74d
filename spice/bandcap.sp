.subckt bandcap node bit vdd vss c=0.2f
Nsw node bit plate vss nmos_lvt l=20n nfin=1 $ one fin keeps the off-state load on the tap small
Cbank plate vss {c*cscale}
Cplate plate vss {0.15f*wire}
.ends
