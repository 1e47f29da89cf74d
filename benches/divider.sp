divider: 4/5 prescaler with its P and S counters
.include ../spice/tspc_dff.sp
.include ../spice/prescaler.sp
.include ../spice/counters.sp

.param period=222.2p mcset=1 p4set=1 s0set=0 s1set=1 rstset=0 rlink=1e12 rforce=100
.csparam vdd={vdd}
.options method=trap

* supplies, the blocks on their own rail for power
Vsupply vsupply 0 {vdd}
Vblock vblock 0 {vdd}

* input clock through a ck_div sized buffer
Vin in 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
Nbufp clk in vsupply vsupply pmos_lvt l=20n nfin=4 $ ck_div buffer of quadbuf
Nbufn clk in 0 0 nmos_lvt l=20n nfin=4 $ ck_div buffer of quadbuf

* static controls, rst released at 0.5 ns when set
Vp4 p4src 0 {p4set*vdd}
Vs0 s0src 0 {s0set*vdd}
Vs1 s1src 0 {s1set*vdd}
Vrst rstsrc 0 PWL(0 {vdd} 0.5n {vdd} 0.52n {rstset*vdd})
Rp4 p4src p4 1k
Rs0 s0src s0 1k
Rs1 s1src s1 1k
Rrst rstsrc rst 1k

* prescaler mc either forced or taken from the counters
Vmc mcsrc 0 {mcset*vdd}
Rforce mcsrc mc {rforce}
Rlink mccount mc {rlink}

Xprescaler clk mc out vblock 0 prescaler
Xcounters out p4 s0 s1 rst mccount div vblock 0 counters

* phase detector input as the div load
Nloadp divload div vsupply vsupply pmos_lvt l=20n nfin=2 $ phase detector input
Nloadn divload div 0 0 nmos_lvt l=20n nfin=2 $ phase detector input

Cin in 0 {0.15f*wire}
Cclk clk 0 {0.15f*wire}
Cp4 p4 0 {0.15f*wire}
Cs0 s0 0 {0.15f*wire}
Cs1 s1 0 {0.15f*wire}
Crst rst 0 {0.15f*wire}
Cmc mc 0 {0.15f*wire}
Cmccount mccount 0 {0.15f*wire}
Cout out 0 {0.15f*wire}
Cdiv div 0 {0.15f*wire}
Cdivload divload 0 {0.15f*wire}

.control
set failed = 0
let supply = vdd
let half = supply/2
let per = 0
let tstop = 0
let tend = 0
let fmax = 0
let passing = 1
let delay = -1
let power = -1
let highmin = 1

* every run starts from uic because the held nodes leave the fast corner without a dc solution,
* and the start-up cycles are left out of the checks

* prescaler alone, mc held, counters as its load
alterparam rforce = 100
alterparam rlink = 1e12
alterparam rstset = 0
foreach mode 4 5
  if $mode = 4
    alterparam mcset = 1
  else
    alterparam mcset = 0
  end
  let fmax = 0
  let passing = 1
  foreach fghz 2 4 5.6 7 8.5 10
    if passing = 0
      break
    end
    let per = 1e-9/$fghz
    alterparam period = $&per
    reset
    destroy all
    let tend = 0
    let tstop = 24*per
    tran 1p $&tstop uic
    let tend = time[length(time)-1]
    if tend < tstop*0.999
      echo divider: transient stopped early at $fghz GHz
      set failed = 1
      break
    end
    let tskip = 6*per
    let k = 1
    let good = 0
    let bad = 0
    let last = -1
    while k < 20
      let edge = -1
      meas tran edge when v(out)=$&half rise=$&k
      if edge < 0
        break
      end
      if edge > tskip
        if last > 0
          let ratio = (edge-last)/per
          if abs(ratio-$mode) < 0.25
            let good = good + 1
          else
            let bad = bad + 1
          end
        end
        let last = edge
      end
      let k = k + 1
    end
    let expected = floor((tstop-tskip)/($mode*per)) - 1
    echo divider: $fghz GHz by $mode with $&good periods right and $&bad wrong of $&expected expected
    if bad = 0 & good >= expected
      let fmax = $fghz
    else
      let passing = 0
    end
  end
  if $failed = 1
    break
  end
  set fmax_$mode = "$&fmax"
end

* whole chain at 4.5 GHz, every div period checked
alterparam rforce = 1e12
alterparam rlink = 10
alterparam mcset = 0
let per = 1/4.5e9
alterparam period = $&per
if $failed = 0
  foreach n 12 15 16 18
    if $n = 12
      alterparam p4set = 0
      alterparam s0set = 0
      alterparam s1set = 0
    end
    if $n = 15
      alterparam p4set = 0
      alterparam s0set = 1
      alterparam s1set = 1
    end
    if $n = 16
      alterparam p4set = 1
      alterparam s0set = 0
      alterparam s1set = 0
    end
    if $n = 18
      alterparam p4set = 1
      alterparam s0set = 0
      alterparam s1set = 1
    end
    reset
    destroy all
    let tend = 0
    let tstop = 0.6e-9 + (3*$n + 20)*per
    tran 1p $&tstop uic
    let tend = time[length(time)-1]
    if tend < tstop*0.999
      echo divider: transient stopped early at N = $n
      set failed = 1
      break
    end
    let k = 1
    let periods = 0
    let wrong = 0
    let first = -1
    let last = -1
    while k < 10
      let edge = -1
      meas tran edge when v(div)=$&half rise=$&k td=0.6n
      if edge < 0
        break
      end
      let fall = -1
      meas tran fall when v(div)=$&half fall=1 td=$&edge
      if fall > 0
        if fall-edge < highmin
          let highmin = fall-edge
        end
      end
      if last > 0
        let periods = periods + 1
        if abs((edge-last)/per-$n) > 0.25
          let wrong = wrong + 1
        end
      else
        let first = edge
      end
      let last = edge
      let k = k + 1
    end
    if periods < 3
      let wrong = wrong + 3 - periods
    end
    set errors_$n = "$&wrong"
    echo divider: N = $n with $&periods periods and $&wrong wrong

    * delay from the causing clk edge, traced back through out and q2
    if $n = 18
      if first > 0
        let window = first - 4*per
        let outedge = -1
        meas tran outedge when v(out)=$&half rise=1 td=$&window
        let window = outedge - 2*per
        let q2edge = -1
        meas tran q2edge when v(xprescaler.q2)=$&half rise=1 td=$&window
        let window = q2edge - per
        let clkedge = -1
        meas tran clkedge when v(clk)=$&half rise=1 td=$&window
        if outedge > 0 & q2edge > outedge - 2*per & clkedge > q2edge - per
          let delay = first - clkedge
        end
        let current = 0
        meas tran current avg i(vblock) from=$&first to=$&last
        let power = -current*supply
      end
    end
  end
end

if $failed = 0
  if delay > 0 & power > 0 & highmin < 1
    let delay_ps = delay*1e12
    let power_uw = power*1e6
    let high_ps = highmin*1e12
    echo fmax_div4_ghz = $fmax_4
    echo fmax_div5_ghz = $fmax_5
    echo errors_n12 = $errors_12
    echo errors_n15 = $errors_15
    echo errors_n16 = $errors_16
    echo errors_n18 = $errors_18
    echo div_delay_ps = $&delay_ps
    echo div_high_ps = $&high_ps
    echo power_4g5_uw = $&power_uw
  else
    echo divider: delay, power or high time not measured
  end
end
quit
.endc
.end
