kunqgen pump bench: pfd, pump and bias with vctrl held across the window

.include ../spice/refbuf.sp
.include ../spice/pfd.sp
.include ../spice/pump.sp
.include ../spice/bias.sp
.include ../spice/filter.sp

.param vsel=1
.param vlevel={0.15 + vsel*(vdd - 0.35 - 0.15)/2}

* supplies, split to read each block's power
Vbuf vdd_buf 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vbias vdd_bias 0 {vdd}

* reference and feedback edges
* div follows ref by 0 ns (cycles 0 to 2), lags by 1 ns (3, 4) and leads by 1 ns (5, 6).
Vref ref_src 0 PULSE(0 {vdd} 1.9875n 25p 25p 1.975n 4n)
Rref ref_src ref_in 100
Vdiv div_src 0 PWL(0 0
+ 1.9875n 0 2.0125n {vdd} 3.4875n {vdd} 3.5125n 0
+ 5.9875n 0 6.0125n {vdd} 7.4875n {vdd} 7.5125n 0
+ 9.9875n 0 10.0125n {vdd} 11.4875n {vdd} 11.5125n 0
+ 14.9875n 0 15.0125n {vdd} 16.4875n {vdd} 16.5125n 0
+ 18.9875n 0 19.0125n {vdd} 20.4875n {vdd} 20.5125n 0
+ 20.9875n 0 21.0125n {vdd} 22.4875n {vdd} 22.5125n 0
+ 24.9875n 0 25.0125n {vdd} 26.4875n {vdd} 26.5125n 0)
Rdiv div_src div_in 100
Ven en_src 0 PWL(0 0 0.9875n 0 1.0125n {vdd})
Ren en_src en 100

* blocks
xrefbuf ref_in ref vdd_buf 0 refbuf
xdivbuf div_in div vdd_buf 0 refbuf
xpfd ref div en up upb dn dnb lockwin vdd_pfd 0 pfd
xpump up upb dn dnb nbias pbias vctrl vdd_pump 0 pump
xbias vdd_bias nbias pbias 0 vctrl vdd_bias 0 bias
xfilter vctrl vdd_pump 0 filter

* loads: comparator and logic clock pins, logic input on lockwin
Cref ref 0 {3f + 0.3f*wire}
Cdiv div 0 {0.3f*wire}
Cup up 0 {0.15f*wire}
Cupb upb 0 {0.15f*wire}
Cdn dn 0 {0.15f*wire}
Cdnb dnb 0 {0.15f*wire}
Clockwin lockwin 0 {0.5f + 0.15f*wire}
Cnbias nbias 0 {0.3f*wire}
Cpbias pbias 0 {0.3f*wire}
Cvctrl vctrl 0 {0.3f*wire}

* vctrl held through 10 ohm, so the filter draws almost nothing from the pump
Vhold hold 0 {vlevel}
Rhold hold vctrl 10

* A shunt of 1 Gohm on every node lets the models find an operating point at -40 C.
* The shunts on vctrl, the hold node and the filter add 1 to 2.5 nA to leak_na.
.options method=trap rshunt=1e9
.tran 1p 28.5n

.control
let worst_mismatch = 0
let worst_leak = 0
let worst_null = 0
let worst_spe = 0
let levels_done = 0
let lockwin_errors = 0
foreach sel 0 1 2
  if $sel = 0
    set tag = low
  end
  if $sel = 1
    set tag = mid
  end
  if $sel = 2
    set tag = high
  end
  alterparam vsel = $sel
  reset
  tran 1p 28.5n

  * a run that stopped early leaves vctrl_end at zero and is not counted
  let vctrl_end = 0
  meas tran vctrl_end find v(vctrl) at=28.4n
  if vctrl_end > 0.1
    * leakage with en low, before the first edge
    meas tran leak_a find i(vhold) at=0.5n
    meas tran vctrl_v find v(vctrl) at=0.5n

    * net charge into vctrl over one cycle of each phase
    meas tran q_zero integ i(vhold) from=8n to=12n
    meas tran q_lag integ i(vhold) from=16n to=20n
    meas tran q_lead integ i(vhold) from=24n to=28n
    let icp_up = (q_zero - q_lag) / 1e-9
    let icp_dn = (q_lead - q_zero) / 1e-9
    let icp_mean = (icp_up + icp_dn) / 2
    let mismatch = 100 * (icp_up - icp_dn) / icp_mean
    let leak = 1e9 * leak_a

    * reset pulse at zero phase error
    let vhalf = v(vdd_pfd)[0] / 2
    meas tran up_width trig v(up) val=$&vhalf rise=3 targ v(up) val=$&vhalf fall=3
    meas tran dn_width trig v(dn) val=$&vhalf rise=3 targ v(dn) val=$&vhalf fall=3
    let reset = 1e12 * (up_width + dn_width) / 2

    * offset that nulls the charge, as div lag at the pfd pins
    meas tran ref_edge when v(ref)=$&vhalf rise=3
    meas tran div_edge when v(div)=$&vhalf rise=3
    let null_offset = 1e12 * (div_edge - ref_edge + q_zero / icp_mean)

    * lockwin as the logic sees it on ref falling
    meas tran lw_zero find v(lockwin) at=12n
    meas tran lw_lag find v(lockwin) at=20n
    meas tran lw_lead find v(lockwin) at=28n
    let lockwin_zero = 0
    let lockwin_lag = 0
    let lockwin_lead = 0
    if lw_zero > vhalf
      let lockwin_zero = 1
    end
    if lw_lag > vhalf
      let lockwin_lag = 1
    end
    if lw_lead > vhalf
      let lockwin_lead = 1
    end
    let lockwin_errors = lockwin_errors + lockwin_zero + (1 - lockwin_lag) + (1 - lockwin_lead)

    * vhold tap and block power
    meas tran tap_v find v(xbias.tap) at=0.5n
    meas tran ibias avg i(vbias) from=8n to=12n
    meas tran ipump avg i(vpump) from=8n to=12n
    meas tran ipfd avg i(vpfd) from=8n to=12n
    let pbias = -1e6 * ibias * v(vdd_bias)[0]
    let ppump = -1e6 * ipump * v(vdd_pump)[0]
    let ppfd = -1e6 * ipfd * v(vdd_pfd)[0]

    let leak_phase = 1e12 * leak_a * 4e-9 / icp_mean
    let spe = abs(null_offset) + abs(leak_phase)

    let icp_up_ua = 1e6 * icp_up
    let icp_dn_ua = 1e6 * icp_dn
    echo vctrl_v_$tag = $&vctrl_v
    echo icp_up_ua_$tag = $&icp_up_ua
    echo icp_dn_ua_$tag = $&icp_dn_ua
    echo mismatch_pct_$tag = $&mismatch
    echo null_offset_ps_$tag = $&null_offset
    echo leak_na_$tag = $&leak
    echo reset_ps_$tag = $&reset
    echo lockwin_zero_$tag = $&lockwin_zero
    echo lockwin_lag_$tag = $&lockwin_lag
    echo lockwin_lead_$tag = $&lockwin_lead
    if abs(mismatch) > abs(worst_mismatch)
      let worst_mismatch = mismatch
    end
    if abs(leak) > abs(worst_leak)
      let worst_leak = leak
    end
    if abs(null_offset) > abs(worst_null)
      let worst_null = null_offset
    end
    if spe > worst_spe
      let worst_spe = spe
    end
    let levels_done = levels_done + 1
  end
end

* no summary unless all three levels ran to the end
if levels_done < 3
  echo bench_failed = 1
  quit 1
end

echo mismatch_pct = $&worst_mismatch
echo null_offset_ps = $&worst_null
echo leak_na = $&worst_leak
echo reset_ps = $&reset
echo pump_phase_error_ps = $&worst_spe
echo vhold_v = $&tap_v
echo bias_uw = $&pbias
echo pump_uw = $&ppump
echo pfd_uw = $&ppfd
echo lockwin_errors = $&lockwin_errors
.endc

.end
