ring oscillator with quadrature buffers: start, band sweep, drift reserve and divider
.include ../spice/ring.sp
.include ../spice/bandcap.sp
.include ../spice/quadbuf.sp
.include ../spice/trimbank.sp
.include ../spice/tspc_dff.sp
.include ../spice/prescaler.sp
.include ../spice/counters.sp

* run settings, set from the control block before every reset
.param lat=0 divider=0 settlescale=1
.param b0=0 b1=0 b2=0 b3=0
.param v0=0.15 v1=0.15 v2=0.15 v3=0.15 v4=0.15
.param settle=0.35n step=0.15n w0=0.5n w1=0.5n w2=0.5n w3=0.5n w4=0.5n
.param tstart=0.1n
.param t1={tstart+settle+w0} t2={t1+step+w1} t3={t2+step+w2} t4={t3+step+w3}
.options method=trap klu

* supply and control voltage
* vctrl steps through five levels, one measurement window each.
* vctrl, en, the band bits and rst are driven directly, because a 100 ohm source into a few fF
* made a stiff node that stopped the run at time steps above about 5 ps.
Vdd vdd 0 {vdd}
Vctrl vctrl 0 pwl(0 {v0} {t1} {v0} {t1+2e-11} {v1} {t2} {v1} {t2+2e-11} {v2}
+ {t3} {v2} {t3+2e-11} {v3} {t4} {v3} {t4+2e-11} {v4})

* enable and band code
Ven en 0 pulse(0 {vdd} {tstart} 25p 25p 1u 2u)
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}
Vband3 band3 0 {b3*vdd}

* q pair on, trims at code 0
Vqen qen 0 {vdd}

Xring vctrl en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
Xbuf p0 p1 p2 p3 p4 p5 p6 p7
+ vdd vdd vdd vdd 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 0 0 0 0 0 0
+ qen ck_i ck_q ck_ib ck_qb ck_div vdd 0 quadbuf

* loads
Cload_ck_i ck_i 0 20f
Cload_ck_q ck_q 0 20f
Cload_ck_ib ck_ib 0 20f
Cload_ck_qb ck_qb 0 20f

* feedback divider at N = 18 (p4 high, s = 2), in the divider run only
* rst is released after the ring has settled.
.if (divider == 1)
Vp4 p4set 0 {vdd}
Vs0 s0 0 0
Vs1 s1 0 {vdd}
Vrst rst 0 pwl(0 {vdd} {tstart+settle} {vdd} {tstart+settle+25p} 0)
Xprescaler ck_div mc prescaled vdd 0 prescaler
Xcounters prescaled p4set s0 s1 rst mc div vdd 0 counters
Nloadp divload div vdd vdd pmos_lvt l=20n nfin=2 $ phase detector input
Nloadn divload div 0 0 nmos_lvt l=20n nfin=2 $ phase detector input
Cw_rst rst 0 {0.15f*wire}
Cw_mc mc 0 {0.15f*wire}
Cw_prescaled prescaled 0 {0.3f*wire}
Cw_div div 0 {0.15f*wire}
Cw_divload divload 0 {0.15f*wire}
.else
Cload_div ck_div 0 0.7f
.endif

* vectors read by the control block, v(div) in the divider run alone
.save v(p0) v(p4) v(en) v(vdd) v(ck_div) v(div) i(vtherm) v(settling)

* thermometer and settling scale, read back at the first time point
Vtherm therm 0 1
Rtherm therm 0 1k tc1=1e-3
Vscale settling 0 {settlescale}
Rscale settling 0 1k

* wire loads
Cw_vctrl vctrl 0 {0.15f*wire}
Cw_en en 0 {0.15f*wire}
Cw_band0 band0 0 {0.15f*wire}
Cw_band1 band1 0 {0.15f*wire}
Cw_band2 band2 0 {0.15f*wire}
Cw_band3 band3 0 {0.15f*wire}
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
* with lat=0 these are the 0 V that uic gives every node, so that run starts with no initial condition.
* every run uses uic because the operating point of a ring held by en does not converge.
.ic v(p0)={0.55*lat} v(p1)={0} v(p2)={0.55*lat} v(p3)={0} v(p4)={0.55*lat} v(p5)={0} v(p6)={0.55*lat} v(p7)={0}

.control
set noaskquit

* results live in the const plot, because vectors made in a tran plot vanish with it;
* each run hands its measurements over as strings, then its plot is destroyed

* window and targets
let vlo = 0.15
let headroom = 0.35
let hold = 0.40
let targets = vector(2)
let targets[0] = 3.0e9
let targets[1] = 4.5e9
let nominal = vector(2)
let nominal[0] = 12
let nominal[1] = 18

* time steps scale with the period: 50 a cycle for frequency, 25 a cycle in the divider run,
* and never above 3 ps, because steps of 3.9 to 9.6 ps stopped some runs at the ring's supply
* node (xring.vring), and 5 ps stopped the divider run at tt once quadbuf carried its trim banks
let perstep = 50
let divstep = 25
let maxstep = 3e-12
let divmax = 3e-12

* starts, from the latched common mode and with no initial condition
* band 0 with vctrl at the fast end, vdiff = p0 - p4
let starts = vector(2)
let vnom = 0
let tnom = 0
let factor = 0
let pstart = 0
let s = 0
foreach latch 1 0
  alterparam lat=$latch
  alterparam divider=0
  alterparam b0=0
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam v0=0.15
  alterparam v1=0.15
  alterparam v2=0.15
  alterparam v3=0.15
  alterparam v4=0.15
  reset
  tran 3p 4.5n uic
  let tend = time[length(time)-1]
  if tend < 4.49e-9
    echo "Error: the start run stopped early"
    quit 1
  end
  let supply = v(vdd)[0]
  let celsius = 27 + (1/abs(i(vtherm)[0]) - 1e3)/1e3/1e-3
  let scaling = v(settling)[0]
  let half = supply/2
  let vdiff = v(p0) - v(p4)
  let ten = -1
  meas tran ten when v(en)=$&half rise=1
  let amp = -1
  let ampneg = 1
  meas tran amp max vdiff from=3n to=4.5n
  meas tran ampneg min vdiff from=3n to=4.5n
  if ten < 0 or amp < 0.15 or ampneg > -0.15
    echo "Error: no differential oscillation after en (latched start $latch)"
    quit 1
  end
  let pfinal = -1
  meas tran pfinal trig vdiff val=0 cross=1 td=3n targ vdiff val=0 cross=3 td=3n
  if pfinal <= 0
    echo "Error: no final period in start run $latch"
    quit 1
  end

  * settled from the earliest crossing after which every period is within 2 % of the final one
  let crossing = vector(6)
  let k = 0
  while k < 6
    let count = k + 1
    let tk = -1
    meas tran tk when vdiff=0 rise=$&count td=$&ten
    if tk < 0
      echo "Error: the ring did not start (latched start $latch)"
      quit 1
    end
    let crossing[k] = tk
    let k = k + 1
  end
  let start = -1
  let k = 4
  while k >= 0
    let period = crossing[k+1] - crossing[k]
    if abs(period - pfinal) > 0.02*pfinal
      break
    end
    let start = (crossing[k] - ten)*1e9
    let k = k - 1
  end
  if start < 0
    echo "Error: the period did not settle after en (latched start $latch)"
    quit 1
  end
  set text_start = "$&start"
  set text_supply = "$&supply"
  set text_celsius = "$&celsius"
  set text_scaling = "$&scaling"
  set text_pfinal = "$&pfinal"
  setplot const
  destroy all
  let starts[s] = $text_start
  let vnom = $text_supply
  let tnom = $text_celsius
  let factor = $text_scaling
  let pstart = $text_pfinal
  let s = s + 1
end
let vhi = vnom - headroom
let tsettle = 1e-12*floor(350*factor)
let tstep = 1e-12*floor(150*factor)

* band sweep, band 15 first, five levels from vlo to vhi
* each band runs from en, and each window holds one and a half of the longest expected period there
let freq = vector(80)
let levels = vector(5)
let j = 0
while j < 5
  let levels[j] = vlo + j*(vhi - vlo)/4
  let j = j + 1
end
let x0 = levels[0]
let x1 = levels[1]
let x2 = levels[2]
let x3 = levels[3]
let x4 = levels[4]
alterparam lat=0
alterparam v0=$&x0
alterparam v1=$&x1
alterparam v2=$&x2
alterparam v3=$&x3
alterparam v4=$&x4
alterparam settle=$&tsettle
alterparam step=$&tstep
let guess = vector(5)
let j = 0
while j < 5
  let guess[j] = pstart/1.5
  let j = j + 1
end
let pfast = pstart/3.5
let found = vector(5)
let wins = vector(5)
let b = 15
let tries = 0
while b >= 0
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit3 = floor(b/8)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  let wins = 1e-12*floor(1.55e12*guess)
  let w = wins[0]
  alterparam w0=$&w
  let w = wins[1]
  alterparam w1=$&w
  let w = wins[2]
  alterparam w2=$&w
  let w = wins[3]
  alterparam w3=$&w
  let w = wins[4]
  alterparam w4=$&w
  reset
  let tstop = 0.1e-9 + tsettle + 5*mean(wins) + 4*tstep
  let dt = 1e-14*floor(1e14*min(pfast/perstep, maxstep))
  tran $&dt $&tstop uic
  let tend = time[length(time)-1]
  if tend < tstop*0.999
    echo "Error: the sweep of band $&b stopped early"
    quit 1
  end
  let vdiff = v(p0) - v(p4)
  let ta = 0.1e-9 + tsettle
  let overflow = 0
  let j = 0
  while j < 5
    let period = -1
    let last = -1
    meas tran period trig vdiff val=0 cross=1 td=$&ta targ vdiff val=0 cross=3 td=$&ta
    meas tran last when vdiff=0 cross=3 td=$&ta
    if period <= 0 or last < 0
      let overflow = 1
      break
    end
    if last > ta + wins[j]
      let overflow = 1
      break
    end
    set text_period_$&j = "$&period"
    let ta = ta + wins[j] + tstep
    let j = j + 1
  end
  set text_overflow = "$&overflow"
  setplot const
  destroy all
  if $text_overflow = 1
    let tries = tries + 1
    if tries > 3
      echo "Error: no period fits the window in band $&b"
      quit 1
    end
    let guess = 2*guess
  else
    let found[0] = $text_period_0
    let found[1] = $text_period_1
    let found[2] = $text_period_2
    let found[3] = $text_period_3
    let found[4] = $text_period_4
    let j = 0
    while j < 5
      let freq[5*b+j] = 1/found[j]
      let j = j + 1
    end
    let tries = 0
    let pfast = 0.95*found[0]
    let guess = 1.12*found
    let b = b - 1
  end
end

* band figures
let kvco = vector(64)
let kmin = 1e12
let kmax = -1
let kratio = 0
let omin = 1e9
let csum = 0
let cmin = 1e9
let cmax = -1
let centre = vector(16)
let dv = (vhi - vlo)/4
let b = 0
while b < 16
  let bmin = 1e12
  let bmax = -1
  let j = 0
  while j < 4
    let kj = (freq[5*b+j] - freq[5*b+j+1])/dv
    if kj <= 0
      echo "Error: band $&b is not monotonic over the window"
      quit 1
    end
    let kvco[4*b+j] = kj
    let bmin = min(bmin, kj)
    let bmax = max(bmax, kj)
    let j = j + 1
  end
  let kmin = min(kmin, bmin)
  let kmax = max(kmax, bmax)
  let kratio = max(kratio, bmax/bmin)

  * frequency centre of the band as a share of vdd
  let fcen = (freq[5*b] + freq[5*b+4])/2
  let j = 0
  while freq[5*b+j+1] > fcen
    let j = j + 1
  end
  let centre[b] = (levels[j] + (freq[5*b+j] - fcen)/kvco[4*b+j])/vnom
  let csum = csum + centre[b]
  let cmin = min(cmin, centre[b])
  let cmax = max(cmax, centre[b])
  if b > 0
    let ov = 100*(freq[5*b-5] - freq[5*b+4])/max(freq[5*b-5] - freq[5*b-1], freq[5*b] - freq[5*b+4])
    let omin = min(omin, ov)
  end
  let b = b + 1
end

* band search and lock points at the corner's own conditions
* the search keeps the band whose frequency at the hold voltage is nearest the target
let vhold = hold*vnom
let jh = floor((vhold - vlo)/dv)
if jh < 0 or jh > 3
  echo "Error: the hold voltage is outside the window"
  quit 1
end
let chosen = vector(2)
let vlock = vector(2)
let klock = vector(2)
let reserve = vector(2)
let n = 0
while n < 2
  let target = targets[n]
  let best = 1e12
  let b = 0
  while b < 16
    let fh = freq[5*b+jh] - kvco[4*b+jh]*(vhold - levels[jh])
    if abs(fh - target) < best
      let best = abs(fh - target)
      let chosen[n] = b
    end
    let b = b + 1
  end
  let b = chosen[n]
  let reserve[n] = 100*min(freq[5*b]/target - 1, 1 - freq[5*b+4]/target)
  if freq[5*b] < target or freq[5*b+4] > target
    echo "Error: band $&b does not reach the target inside the window"
    quit 1
  end
  let j = 0
  while freq[5*b+j+1] > target
    let j = j + 1
  end
  let klock[n] = kvco[4*b+j]
  let vlock[n] = levels[j] + (freq[5*b+j] - target)/klock[n]
  let n = n + 1
end

* drift of the kept band, supply 5 % either way at both ends of the temperature range
* each run measures the band at vlo and at the slow end of that supply's window
let drift = vector(16)
let ends = vector(2)
let m = 0
foreach ratio 0.95 1.05
  foreach kelvin -40 125
    let vd = $ratio*vnom
    let vtop = vd - headroom
    alterparam vdd=$&vd
    alterparam v0=$&vlo
    alterparam v1=$&vtop
    alterparam v2=$&vtop
    alterparam v3=$&vtop
    alterparam v4=$&vtop
    let n = 0
    while n < 2
      let b = chosen[n]
      let bit0 = b - 2*floor(b/2)
      let bit1 = floor(b/2) - 2*floor(b/4)
      let bit2 = floor(b/4) - 2*floor(b/8)
      let bit3 = floor(b/8)
      alterparam b0=$&bit0
      alterparam b1=$&bit1
      alterparam b2=$&bit2
      alterparam b3=$&bit3
      let wins[0] = 1e-12*floor(2e12/freq[5*b])
      let wins[1] = 1e-12*floor(2e12/freq[5*b+4])
      let w = wins[0]
      alterparam w0=$&w
      let w = wins[1]
      alterparam w1=$&w
      reset
      option temp=$kelvin
      let tstop = 0.1e-9 + tsettle + wins[0] + wins[1] + tstep
      let dt = 1e-14*floor(1e14*min(0.8/freq[5*b]/perstep, maxstep))
      tran $&dt $&tstop uic
      let tend = time[length(time)-1]
      if tend < tstop*0.999
        echo "Error: the drift run stopped early"
        quit 1
      end
      let seen = 27 + (1/abs(i(vtherm)[0]) - 1e3)/1e3/1e-3
      if abs(seen - $kelvin) > 0.5 or abs(v(vdd)[0] - vd) > 1e-4
        echo "Error: the drift run is not at $kelvin C and $&vd V"
        quit 1
      end
      let vdiff = v(p0) - v(p4)
      let ta = 0.1e-9 + tsettle
      let j = 0
      while j < 2
        let period = -1
        let last = -1
        meas tran period trig vdiff val=0 cross=1 td=$&ta targ vdiff val=0 cross=3 td=$&ta
        meas tran last when vdiff=0 cross=3 td=$&ta
        if period <= 0 or last < 0 or last > ta + wins[j]
          echo "Error: no period in the drift run of band $&b"
          quit 1
        end
        set text_period_$&j = "$&period"
        let ta = ta + wins[j] + tstep
        let j = j + 1
      end
      setplot const
      destroy all
      let ends[0] = 1/$text_period_0
      let ends[1] = 1/$text_period_1
      let target = targets[n]
      let drift[4*m+2*n] = ends[0]
      let drift[4*m+2*n+1] = ends[1]
      let reserve[n] = min(reserve[n], 100*min(ends[0]/target - 1, 1 - ends[1]/target))
      let n = n + 1
    end
    let m = m + 1
  end
end
alterparam vdd=$&vnom

* divider run, band 15 at vlo through quadbuf's ck_div, prescaler and counters at N = 18
alterparam divider=1
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam v0=$&vlo
alterparam v1=$&vlo
alterparam v2=$&vlo
alterparam v3=$&vlo
alterparam v4=$&vlo
reset
let pring = 1/freq[75]
let tfirst = 0.1e-9 + tsettle + 18*pring
let tdiv = tfirst + 21.5*18*pring
let dt = 1e-14*floor(1e14*min(pring/divstep, divmax))
tran $&dt $&tdiv uic
let tend = time[length(time)-1]
if tend < tdiv*0.999
  echo "Error: the divider run stopped early"
  quit 1
end
let half = vnom/2
let edges = vector(22)
let k = 0
while k < 22
  let count = k + 1
  let edge = -1
  meas tran edge when v(div)=$&half rise=$&count td=$&tfirst
  if edge < 0
    break
  end
  let edges[k] = edge
  let k = k + 1
end
let periods = k - 1
let pdiv = -1
meas tran pdiv trig v(ck_div) val=$&half rise=10 td=$&tfirst targ v(ck_div) val=$&half rise=370 td=$&tfirst
if pdiv <= 0
  echo "Error: no ck_div period in the divider run"
  quit 1
end
let pdiv = pdiv/360
let miscount = 0
let k = 1
while k <= periods
  if abs((edges[k] - edges[k-1])/pdiv - 18) > 0.5
    let miscount = miscount + 1
  end
  let k = k + 1
end
if periods < 20
  let miscount = miscount + 20 - periods
end
let fdiv = 1e-9/pdiv
set text_miscount = "$&miscount"
set text_periods = "$&periods"
set text_fdiv = "$&fdiv"
setplot const
destroy all

* figures
let startmax = max(starts[0], starts[1])
let startlat = starts[0]
let startplain = starts[1]
echo "start_ns = $&startmax"
echo "start_latched_ns = $&startlat"
echo "start_plain_ns = $&startplain"
let flow = freq[4]*1e-9
let fhigh = freq[75]*1e-9
echo "band_low_ghz = $&flow"
echo "band_high_ghz = $&fhigh"
echo "overlap_pct = $&omin"
let kmin = kmin*1e-9
let kmax = kmax*1e-9
echo "kvco_min_ghz_per_v = $&kmin"
echo "kvco_max_ghz_per_v = $&kmax"
echo "kvco_ratio = $&kratio"
echo "window_lo_v = $&vlo"
echo "window_hi_v = $&vhi"
echo "hold_share = $&hold"
let cmean = csum/16
echo "vhold_frac = $&cmean"
echo "vhold_frac_min = $&cmin"
echo "vhold_frac_max = $&cmax"
let reservemin = min(reserve[0], reserve[1])
echo "drift_reserve_pct = $&reservemin"
echo "divider_errors = $text_miscount"
echo "divider_periods = $text_periods"
echo "divider_clock_ghz = $text_fdiv"
echo "measured_temp_c = $&tnom"
echo "settle_ns = $&tsettle"
let n = 0
while n < 2
  let nn = nominal[n]
  set name = "n$&nn"
  let b = chosen[n]
  let vl = vlock[n]
  let kl = klock[n]*1e-9
  let rs = reserve[n]
  echo "band_{$name} = $&b"
  echo "vlock_{$name}_v = $&vl"
  echo "kvco_{$name}_ghz_per_v = $&kl"
  echo "reserve_{$name}_pct = $&rs"
  let m = 0
  while m < 4
    let fl = drift[4*m+2*n]*1e-9
    let fh = drift[4*m+2*n+1]*1e-9
    set case = "drift_{$name}_case$&m"
    echo "{$case}_lo_ghz = $&fl"
    echo "{$case}_hi_ghz = $&fh"
    let m = m + 1
  end
  let n = n + 1
end
let b = 0
while b < 16
  if b < 10
    set tag = "0$&b"
  else
    set tag = "$&b"
  end
  let j = 0
  while j < 5
    let x = freq[5*b+j]*1e-9
    echo "f_b{$tag}_v{$&j}_ghz = $&x"
    let j = j + 1
  end
  let x = centre[b]
  echo "centre_b{$tag}_frac = $&x"
  let klo = kvco[4*b]*1e-9
  let khi = kvco[4*b+3]*1e-9
  echo "kvco_b{$tag}_lo_ghz_per_v = $&klo"
  echo "kvco_b{$tag}_hi_ghz_per_v = $&khi"
  let b = b + 1
end

* own cpu time for the post script
shell cat /proc/$$/stat
.endc
.end
