ring oscillator and quadrature buffers, start and band sweep
.include ../spice/ring.sp
.include ../spice/bandcap.sp
.include ../spice/quadbuf.sp

.param vlo=0.15 vhi={vdd-0.35} vmid={0.39*vdd}
.param lat=0
.options method=trap

* supply and control voltage
Vdd vdd 0 {vdd}
Vlo vbase 0 {vlo}
Vstepmid vstep vbase pulse(0 {vmid-vlo} 6.5n 20p 20p 3.98n 6.0n)
Vstephi vsource vstep pulse(0 {vhi-vmid} 8.5n 20p 20p 1.98n 6.0n)
Rctrl vsource vctrl 1k
Cctrl vctrl 0 100f

* enable and band code
Ven ensource 0 pulse(0 {vdd} 0.5n 25p 25p 1u 2u)
Ren ensource en 100
Vband0 bsource0 0 pulse(0 {vdd} 10.2n 25p 25p 5.975n 12.0n)
Rband0 bsource0 band0 100
Vband1 bsource1 0 pulse(0 {vdd} 16.2n 25p 25p 11.975n 24.0n)
Rband1 bsource1 band1 100
Vband2 bsource2 0 pulse(0 {vdd} 28.2n 25p 25p 23.975n 48.0n)
Rband2 bsource2 band2 100
Vband3 bsource3 0 pulse(0 {vdd} 52.2n 25p 25p 47.975n 96.0n)
Rband3 bsource3 band3 100

* trim at the centre code, q pair on
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vqen qen 0 {vdd}

Xring vctrl en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
Xbuf p0 p1 p2 p3 p4 p5 p6 p7 trim0 trim1 trim2 trim3 trim4 trim5 qen ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf

* loads
Cload_ck_i ck_i 0 20f
Cload_ck_q ck_q 0 20f
Cload_ck_ib ck_ib 0 20f
Cload_ck_qb ck_qb 0 20f
Cload_div ck_div 0 0.5f

* wire loads
Cw_vctrl vctrl 0 {0.15f*wire}
Cw_en en 0 {0.15f*wire}
Cw_band0 band0 0 {0.15f*wire}
Cw_band1 band1 0 {0.15f*wire}
Cw_band2 band2 0 {0.15f*wire}
Cw_band3 band3 0 {0.15f*wire}
Cw_trim0 trim0 0 {0.15f*wire}
Cw_trim1 trim1 0 {0.15f*wire}
Cw_trim2 trim2 0 {0.15f*wire}
Cw_trim3 trim3 0 {0.15f*wire}
Cw_trim4 trim4 0 {0.15f*wire}
Cw_trim5 trim5 0 {0.15f*wire}
Cw_qen qen 0 {0.15f*wire}
Cw_ck_i ck_i 0 {0.15f*wire}
Cw_ck_q ck_q 0 {0.15f*wire}
Cw_ck_ib ck_ib 0 {0.15f*wire}
Cw_ck_qb ck_qb 0 {0.15f*wire}
Cw_ck_div ck_div 0 {0.15f*wire}
Cw_p0 p0 0 {0.15f*wire}
Cw_p1 p1 0 {0.15f*wire}
Cw_p2 p2 0 {0.15f*wire}
Cw_p3 p3 0 {0.15f*wire}
Cw_p4 p4 0 {0.15f*wire}
Cw_p5 p5 0 {0.15f*wire}
Cw_p6 p6 0 {0.15f*wire}
Cw_p7 p7 0 {0.15f*wire}

* latched common mode
* with lat=0 these are the 0 V that uic gives every node, so the sweep starts with no initial condition.
* both runs use uic because the operating point of a ring held by en does not converge.
.ic v(p0)={0.55*lat} v(p1)={0} v(p2)={0.55*lat} v(p3)={0} v(p4)={0.55*lat} v(p5)={0} v(p6)={0.55*lat} v(p7)={0}


.control
set noaskquit

* latched start
alterparam lat=1
reset
tran 1p 3n uic
let half = v(vdd)[0]/2
let ten_l = -1
let amp_l = -1
let tosc_l = -1
meas tran ten_l when v(en)=$&half rise=1
let vdiff = v(p0) - v(p4)
meas tran amp_l max vdiff from=2n to=3n
let thr = 0.9*amp_l
meas tran tosc_l when vdiff=$&thr rise=1 td=$&ten_l
if ten_l < 0 or tosc_l < 0 or amp_l < 0.2
  echo "Error: the ring did not leave its latched common mode"
  quit 1
end
let start_latched = (tosc_l - ten_l)*1e9
set start_latched_text = "$&start_latched"

* start and band sweep
alterparam lat=0
reset
tran 1p 100.5n uic
let half = v(vdd)[0]/2
let ten = -1
let amp = -1
let ampneg = 1
meas tran ten when v(en)=$&half rise=1
let vdiff = v(p0) - v(p4)
meas tran amp max vdiff from=3.5n to=4.5n
meas tran ampneg min vdiff from=3.5n to=4.5n
if ten < 0 or amp < 0.2 or ampneg > -0.2
  echo "Error: no differential oscillation after en"
  quit 1
end

* settled when every later period is within 2 % of the final one
let pfinal = -1
meas tran pfinal trig vdiff val=0 rise=1 td=2.9n targ vdiff val=0 rise=2 td=2.9n
let crossing = vector(5)
let k = 0
while k < 5
  let count = k + 1
  let tk = -1
  meas tran tk when vdiff=0 rise=$&count td=$&ten
  if tk < 0 or pfinal <= 0
    echo "Error: the ring did not start"
    quit 1
  end
  let crossing[k] = tk
  let k = k + 1
end
let start = -1
let k = 3
while k >= 0
  let period = crossing[k+1] - crossing[k]
  if abs(period - pfinal) > 0.02*pfinal
    break
  end
  let start = (crossing[k] - ten)*1e9
  let k = k - 1
end
if start < 0
  echo "Error: the period did not settle after en"
  quit 1
end

let freq = vector(48)
let s = 0
while s < 48
  let t1 = 4.5e-9 + s*2.0e-9 + 0.5e-9
  let tend = t1 + 1.5e-9
  let per = -1
  let tlast = -1
  meas tran per trig v(ck_i) val=$&half rise=1 td=$&t1 targ v(ck_i) val=$&half rise=2 td=$&t1
  meas tran tlast when v(ck_i)=$&half rise=2 td=$&t1
  if per <= 0 or tlast <= 0 or tlast > tend
    echo "Error: no period measured in segment $&s"
    quit 1
  end
  let freq[s] = 1e-9/per
  let s = s + 1
end

let vlo = 0.15
let vhi = v(vdd)[0] - 0.35
let vmid = 0.39*v(vdd)[0]
let kmin = 1e9
let kmax = -1e9
let kratio = 0
let omin = 1e9
let hsum = 0
let hmin = 1e9
let hmax = -1e9
let b = 0
while b < 16
  let ftop = freq[3*b]
  let fmid = freq[3*b+1]
  let fbot = freq[3*b+2]
  let klo = (ftop - fmid)/(vmid - vlo)
  let khi = (fmid - fbot)/(vhi - vmid)
  if klo <= 0 or khi <= 0
    echo "Error: band $&b is not monotonic over the window"
    quit 1
  end
  let kmin = min(kmin, min(klo, khi))
  let kmax = max(kmax, max(klo, khi))
  let kratio = max(kratio, max(klo, khi)/min(klo, khi))
  let fcen = (ftop + fbot)/2
  if fcen >= fmid
    let vh = vlo + (ftop - fcen)/klo
  else
    let vh = vmid + (fmid - fcen)/khi
  end
  let hfrac = vh/v(vdd)[0]
  let hsum = hsum + hfrac
  let hmin = min(hmin, hfrac)
  let hmax = max(hmax, hfrac)
  if b > 0
    let ptop = freq[3*b-3]
    let pbot = freq[3*b-1]
    let ov = 100*(ptop - fbot)/max(ptop - pbot, ftop - fbot)
    let omin = min(omin, ov)
  end
  let b = b + 1
end

echo "start_ns = $&start"
echo "start_latched_ns = $start_latched_text"
let flow = freq[2]
let fhigh = freq[45]
echo "band_low_ghz = $&flow"
echo "band_high_ghz = $&fhigh"
echo "overlap_pct = $&omin"
echo "kvco_min_ghz_per_v = $&kmin"
echo "kvco_max_ghz_per_v = $&kmax"
echo "kvco_ratio = $&kratio"
echo "window_lo_v = $&vlo"
echo "window_hi_v = $&vhi"
let hmean = hsum/16
echo "vhold_frac = $&hmean"
echo "vhold_frac_min = $&hmin"
echo "vhold_frac_max = $&hmax"
let b = 0
while b < 16
  if b < 10
    set tag = "0$&b"
  else
    set tag = "$&b"
  end
  let x0 = freq[3*b]
  let x1 = freq[3*b+1]
  let x2 = freq[3*b+2]
  echo "f_b{$tag}_lo_ghz = $&x0"
  echo "f_b{$tag}_mid_ghz = $&x1"
  echo "f_b{$tag}_hi_ghz = $&x2"
  let b = b + 1
end
.endc
.end
