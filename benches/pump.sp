kunqgen pump bench: pfd, pump and bias with vctrl held across the window, then in lock on the filter, and the ring's gain

.include ../spice/refbuf.sp
.include ../spice/pfd.sp
.include ../spice/pump.sp
.include ../spice/bias.sp
.include ../spice/filter.sp
.include ../spice/ring.sp
.include ../spice/bandcap.sp
.include ../spice/quadbuf.sp
.include ../spice/trimbank.sp

.param vsel=1
.param vlevel={0.15 + vsel*(vdd - 0.35 - 0.15)/2}
.param holdon=0
.param lockrun=0 lockdelay=0

* ring run settings: five vctrl levels over the window, one measurement window each
.param ringrun=0 ringwin=0.45n
.param ringlo=0.15 ringhi={vdd - 0.35}
.param rv1={ringlo + (ringhi - ringlo)/4} rv2={ringlo + (ringhi - ringlo)/2} rv3={ringlo + 3*(ringhi - ringlo)/4}
.param rt1={0.45n + ringwin} rt2={rt1 + 0.15n + ringwin} rt3={rt2 + 0.15n + ringwin} rt4={rt3 + 0.15n + ringwin}

* the pump circuit and the ring are never in one run
.if (ringrun == 0)

* supplies, split to read each block's power
Vbuf vdd_buf 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vbias vdd_bias 0 {vdd}

* reference and feedback edges
* div follows ref by 0 ns in cycles 0 and 1, lags by 20 ps in cycle 2 and by 1 ns in cycle 3,
* and leads by 20 ps in cycle 4 and by 1 ns in cycle 5. In the lock run it follows by lockdelay in
* every cycle, with the same width as ref, so that the two falling edges meet as well.
.param dlock={lockrun > 0.5 ? lockdelay : 0}
.param dslag={lockrun > 0.5 ? lockdelay : 20p} dlag={lockrun > 0.5 ? lockdelay : 1n}
.param dslead={lockrun > 0.5 ? lockdelay : -20p} dlead={lockrun > 0.5 ? lockdelay : -1n}
.param dwidth={lockrun > 0.5 ? 1.975n : 1.475n}
Vref ref_src 0 PULSE(0 {vdd} 1.9875n 25p 25p 1.975n 4n)
Rref ref_src ref_in 100
Vdiv div_src 0 PWL(0 0
+ {1.9875n + dlock} 0 {1.9875n + dlock + 25p} {vdd} {1.9875n + dlock + 25p + dwidth} {vdd}
+ {1.9875n + dlock + 50p + dwidth} 0
+ {5.9875n + dlock} 0 {5.9875n + dlock + 25p} {vdd} {5.9875n + dlock + 25p + dwidth} {vdd}
+ {5.9875n + dlock + 50p + dwidth} 0
+ {9.9875n + dslag} 0 {9.9875n + dslag + 25p} {vdd} {9.9875n + dslag + 25p + dwidth} {vdd}
+ {9.9875n + dslag + 50p + dwidth} 0
+ {13.9875n + dlag} 0 {13.9875n + dlag + 25p} {vdd} {13.9875n + dlag + 25p + dwidth} {vdd}
+ {13.9875n + dlag + 50p + dwidth} 0
+ {17.9875n + dslead} 0 {17.9875n + dslead + 25p} {vdd} {17.9875n + dslead + 25p + dwidth} {vdd}
+ {17.9875n + dslead + 50p + dwidth} 0
+ {21.9875n + dlead} 0 {21.9875n + dlead + 25p} {vdd} {21.9875n + dlead + 25p + dwidth} {vdd}
+ {21.9875n + dlead + 50p + dwidth} 0
+ {25.9875n + dlock} 0 {25.9875n + dlock + 25p} {vdd} {25.9875n + dlock + 25p + dwidth} {vdd}
+ {25.9875n + dlock + 50p + dwidth} 0
+ {29.9875n + dlock} 0 {29.9875n + dlock + 25p} {vdd} {29.9875n + dlock + 25p + dwidth} {vdd}
+ {29.9875n + dlock + 50p + dwidth} 0
+ {33.9875n + dlock} 0 {33.9875n + dlock + 25p} {vdd} {33.9875n + dlock + 25p + dwidth} {vdd}
+ {33.9875n + dlock + 50p + dwidth} 0)
Rdiv div_src div_in 100
Ven en_src 0 PWL(0 0 0.9875n 0 1.0125n {vdd})
Ren en_src en 100
Vholden holden_src 0 {holdon*vdd}
Rholden holden_src vhold_en 100

* blocks
xrefbuf ref_in ref vdd_buf 0 refbuf
xdivbuf div_in div vdd_buf 0 refbuf
xpfd ref div en up upb dn dnb lockwin vdd_pfd 0 pfd
xpump up upb dn dnb nbias pbias vctrl vdd_pump 0 pump
xbias vdd_bias nbias pbias vhold_en vctrl vdd_bias 0 bias
xfilter vctrl vdd_pump 0 filter

* loads: comparator and logic clock pins, logic input on lockwin
Cref_in ref_in 0 {0.15f*wire}
Cdiv_in div_in 0 {0.15f*wire}
Cen en 0 {0.15f*wire}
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
* In the lock run the hold is open and vctrl rides on the filter from the level, which .ic sets
* for the operating point alone.
Vhold hold 0 {vlevel}
Rhold hold vctrl {lockrun > 0.5 ? 1e12 : 10}
.ic v(vctrl)={vlevel}
* The filter's integral node starts the operating point at vctrl, where C1 holds it at DC anyway; at ss,
* 0.665 V, -40 C the solver found no operating point at the middle level without it.
.nodeset v(xfilter.zero)={vlevel}

* filter alone, driven by 1 A for its impedance
xfilterz zfilter vdd_pump 0 filter
Izfilter 0 zfilter DC 0 AC 1

.else

* ring at band 15 loaded by quadbuf, as in the ring bench
Vring vdd_ring 0 {vdd}
Vrctrl vctrl 0 pwl(0 {ringlo} {rt1} {ringlo} {rt1+2e-11} {rv1} {rt2} {rv1} {rt2+2e-11} {rv2}
+ {rt3} {rv2} {rt3+2e-11} {rv3} {rt4} {rv3} {rt4+2e-11} {ringhi})
Vren en 0 pulse(0 {vdd} 0.1n 25p 25p 1u 2u)
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 {vdd}
Vband3 band3 0 {vdd}
Vqen qen 0 {vdd}
Xring vctrl en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ring
Xbuf p0 p1 p2 p3 p4 p5 p6 p7
+ vdd_ring vdd_ring vdd_ring vdd_ring 0 0 0 0 0 0 0
+ vdd_ring vdd_ring vdd_ring vdd_ring 0 0 0 0 0 0 0
+ vdd_ring vdd_ring vdd_ring vdd_ring 0 0 0 0 0 0 0
+ qen ck_i ck_q ck_ib ck_qb ck_div vdd_ring 0 quadbuf
Cload_ck_i ck_i 0 20f
Cload_ck_q ck_q 0 20f
Cload_ck_ib ck_ib 0 20f
Cload_ck_qb ck_qb 0 20f
Cload_div ck_div 0 0.7f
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

.endif

* A shunt of 1 Gohm on every node lets the models find an operating point at -40 C, where the inner
* nodes of the pfd's stacks have no other path; 1e11 already fails there. The shunts on vctrl, the hold
* node, the filter and the device nodes tied to vctrl add about 7 nA/V to leak_na.
* Gear with steps up to 10 ps: trap at that step stops with a too-small step after the sampler edges
* at fast, and the default chgtol is far above the charges measured here.
.options method=gear rshunt=1e9 chgtol=1e-18 klu
.tran 10p 24.5n

.control
let fref = 250e6
let zfilter_ohm = 0
let vhold_open = 0
let vload = 0
let filter_c = 0
let filter_rzero = 0
let filter_c2 = 0
let filter_c1 = 0
let filter_c1_pf = 0
let hold_tau_ns = 0
let hold_tau = 0
let hold_ratio = 0
let hold_ohm = 0
let hold_settle_mv = 0
let hold_source_settle_mv = 0
let bias_hold_uw = 0

* worst over the vctrl levels
let worst_mismatch = 0
let worst_null = 0
let worst_leak = 0
let worst_spe = 0
let reset_max = 0
let reset_min = 1e3
let icp_max = 0
let icp_min = 1e3
let small_gain_min = 1e3
let bias_max = 0
let pump_max = 0
let pfd_max = 0
let levels_done = 0
let lockwin_errors = 0

* hold source with vhold_en high: open-circuit voltage, then its resistance under 20 mV of load
alterparam holdon = 1
alterparam vsel = 1
reset
alter rhold = 1e12
op
let vhold_open = v(vctrl)
let hold_ratio = vhold_open / v(vdd_bias)
let bias_hold_uw = -1e6 * i(vbias) * v(vdd_bias)
let vload = vhold_open - 0.02
alter rhold = 10
alter vhold dc = $&vload
op
let hold_ohm = 0.02 / i(vhold) - 10

* filter from its impedance at 10 kHz (all capacitance) and at the reference (Rzero and C2)
* C1 charges through Rzero as well as through the hold, so the hold's time constant is
* (hold + Rzero) C1 + hold C2; hold_source_settle_mv leaves Rzero out to show the hold's own share.
ac lin 1 10k 10k
let filter_c = 1 / (2 * pi * 1e4 * mag(v(zfilter)))
ac lin 1 250meg 250meg
let zfilter_ohm = mag(v(zfilter))
let filter_rzero = 1 / real(1 / v(zfilter))
let filter_c2 = imag(1 / v(zfilter)) / (2 * pi * fref)
let filter_c1 = filter_c - filter_c2
let hold_tau = (hold_ohm + filter_rzero) * filter_c1 + hold_ohm * filter_c2
let hold_settle_mv = 1e3 * vhold_open * exp(-256e-9 / hold_tau)
let hold_tau_ns = 1e9 * hold_tau
let hold_source_settle_mv = 1e3 * vhold_open * exp(-256e-9 / (hold_ohm * filter_c))
let filter_c1_pf = 1e12 * filter_c1

* three vctrl levels
alterparam holdon = 0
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
  tran 10p 24.5n

  * a run that stopped early leaves vctrl_end at zero and is not counted
  let vctrl_end = 0
  meas tran vctrl_end find v(vctrl) at=24.4n
  if vctrl_end > 0.1
    * leakage with en low, before the first edge
    meas tran leak_a find i(vhold) at=0.5n
    meas tran vctrl_v find v(vctrl) at=0.5n
    let leak = 1e9 * leak_a

    * net charge into vctrl over one cycle of each phase error
    meas tran q_zero integ i(vhold) from=4n to=8n
    meas tran q_slag integ i(vhold) from=8n to=12n
    meas tran q_lag integ i(vhold) from=12n to=16n
    meas tran q_slead integ i(vhold) from=16n to=20n
    meas tran q_lead integ i(vhold) from=20n to=24n

    * phase error at the pfd pins in each cycle
    let vhalf = v(vdd_pfd)[0] / 2
    meas tran ref_zero when v(ref)=$&vhalf rise=2
    meas tran div_zero when v(div)=$&vhalf rise=2
    meas tran ref_slag when v(ref)=$&vhalf rise=3
    meas tran div_slag when v(div)=$&vhalf rise=3
    meas tran ref_lag when v(ref)=$&vhalf rise=4
    meas tran div_lag when v(div)=$&vhalf rise=4
    meas tran ref_slead when v(ref)=$&vhalf rise=5
    meas tran div_slead when v(div)=$&vhalf rise=5
    meas tran ref_lead when v(ref)=$&vhalf rise=6
    meas tran div_lead when v(div)=$&vhalf rise=6
    let t_zero = div_zero - ref_zero
    let icp_up = (q_zero - q_lag) / (div_lag - ref_lag - t_zero)
    let icp_dn = (q_zero - q_lead) / (div_lead - ref_lead - t_zero)
    let icp_mean = (icp_up + icp_dn) / 2
    let mismatch = 100 * (icp_up - icp_dn) / icp_mean

    * gain at 20 ps against the gain at 1 ns; a dead zone would pull it down
    let small_up = (q_zero - q_slag) / (div_slag - ref_slag - t_zero)
    let small_dn = (q_zero - q_slead) / (div_slead - ref_slead - t_zero)
    let small_gain = 100 * small_up / icp_up
    if small_dn / icp_dn < small_up / icp_up
      let small_gain = 100 * small_dn / icp_dn
    end

    * reset pulse at zero phase error
    meas tran up_width trig v(up) val=$&vhalf rise=2 targ v(up) val=$&vhalf fall=2
    meas tran dn_width trig v(dn) val=$&vhalf rise=2 targ v(dn) val=$&vhalf fall=2
    let reset = 1e12 * (up_width + dn_width) / 2

    * offset that nulls the charge, as div lag at the pfd pins
    let null_offset = 1e12 * (t_zero + q_zero / icp_mean)

    * lockwin as the logic sees it on ref falling
    meas tran lw_zero find v(lockwin) at=8n
    meas tran lw_slag find v(lockwin) at=12n
    meas tran lw_lag find v(lockwin) at=16n
    meas tran lw_slead find v(lockwin) at=20n
    meas tran lw_lead find v(lockwin) at=24n
    let wrong = 0
    if lw_zero > vhalf
      let wrong = wrong + 1
    end
    if lw_slag > vhalf
      let wrong = wrong + 1
    end
    if lw_lag < vhalf
      let wrong = wrong + 1
    end
    if lw_slead > vhalf
      let wrong = wrong + 1
    end
    if lw_lead < vhalf
      let wrong = wrong + 1
    end
    let lockwin_errors = lockwin_errors + wrong

    * block power over the cycle at zero phase error
    meas tran ibias avg i(vbias) from=4n to=8n
    meas tran ipump avg i(vpump) from=4n to=8n
    meas tran ipfd avg i(vpfd) from=4n to=8n
    let pbias = -1e6 * ibias * v(vdd_bias)[0]
    let ppump = -1e6 * ipump * v(vdd_pump)[0]
    let ppfd = -1e6 * ipfd * v(vdd_pfd)[0]

    * static phase error from the null offset and from leakage over one cycle
    let leak_phase = 1e12 * leak_a / (fref * icp_mean)
    let spe = abs(null_offset) + abs(leak_phase)

    let icp_up_ua = 1e6 * icp_up
    let icp_dn_ua = 1e6 * icp_dn
    echo vctrl_v_$tag = $&vctrl_v
    echo icp_up_ua_$tag = $&icp_up_ua
    echo icp_dn_ua_$tag = $&icp_dn_ua
    echo mismatch_pct_$tag = $&mismatch
    echo small_gain_pct_$tag = $&small_gain
    echo null_offset_ps_$tag = $&null_offset
    echo leak_na_$tag = $&leak
    echo reset_ps_$tag = $&reset
    echo lockwin_wrong_$tag = $&wrong
    echo bias_uw_$tag = $&pbias
    echo pump_uw_$tag = $&ppump
    echo pfd_uw_$tag = $&ppfd

    if abs(mismatch) > abs(worst_mismatch)
      let worst_mismatch = mismatch
    end
    if abs(null_offset) > abs(worst_null)
      let worst_null = null_offset
    end
    if abs(leak) > abs(worst_leak)
      let worst_leak = leak
    end
    if spe > worst_spe
      let worst_spe = spe
    end
    if reset > reset_max
      let reset_max = reset
    end
    if reset < reset_min
      let reset_min = reset
    end
    if icp_up_ua > icp_max
      let icp_max = icp_up_ua
    end
    if icp_dn_ua > icp_max
      let icp_max = icp_dn_ua
    end
    if icp_up_ua < icp_min
      let icp_min = icp_up_ua
    end
    if icp_dn_ua < icp_min
      let icp_min = icp_dn_ua
    end
    if small_gain < small_gain_min
      let small_gain_min = small_gain
    end
    if pbias > bias_max
      let bias_max = pbias
    end
    if ppump > pump_max
      let pump_max = ppump
    end
    if ppfd > pfd_max
      let pfd_max = ppfd
    end

    * lock run: div at the offset that nulls a cycle's charge, vctrl on the filter alone, and the
    * ripple over the last four reference periods written for the spur
    let lockdelay_s = q_zero / icp_mean
    alterparam lockrun = 1
    alterparam lockdelay = $&lockdelay_s
    reset
    * The tone is a residue below a microvolt of pulses near 100 uV, so the run takes a tighter reltol.
    * At tt the low level read 0.23 uV at the default, 0.35 uV at 1e-4 and 0.38 uV at 2e-5, the same
    * with a 2 ps step, and the worst level 0.94 uV at all three. At 2e-5 the operating point was lost
    * at the ss crossing, so 1e-4 is kept. The next reset restores the default.
    option reltol=1e-4 vntol=1e-9

    * three reference cycles settle the pump before the four that are written; with five, the spur
    * moved by at most 0.019 dB (scripts/lock_warmup.py)
    tran 10p 28.05n 12.05n
    let lock_start = 0
    let lock_end = 0
    meas tran lock_start find v(vctrl) at=12.1n
    meas tran lock_end find v(vctrl) at=28n
    if lock_end > 0.1
      let lock_drift_uv = 1e6 * (lock_end - lock_start)
      let lock_level_mv = 1e3 * (lock_start - v(hold)[0])
      echo lock_drift_uv_$tag = $&lock_drift_uv
      echo lock_level_mv_$tag = $&lock_level_mv
      set wr_singlescale
      set wr_vecnames
      wrdata ripple_{$tag}.txt v(vctrl)
      let levels_done = levels_done + 1
    end
    alterparam lockrun = 0
    alterparam lockdelay = 0
  end
end

* ring gain for the spur, from band 15 over the whole control window
* The spur takes the largest gain of the fastest band, because in the ring bench that band holds the
* largest Kvco of all bands at every corner, so it bounds the gain at any lock point without a band search.
* Each window must hold one full period; a run where one does not is repeated with windows twice as long.
* Its results live in the const plot, where every tran plot can see them.
setplot const
let ring_freq = vector(5)
let ring_kvco = 0
let ring_window = 0.45e-9
let ring_tries = 0
let ring_done = 0
let ring_supply = 0
while ring_done = 0
  alterparam ringrun = 1
  alterparam ringwin = $&ring_window
  reset

  * trap and the default chgtol, as in the ring bench
  option method=trap chgtol=1e-14
  save v(p0) v(p4) v(vdd_ring)
  let tstop = 0.45e-9 + 5*ring_window + 0.6e-9
  tran 1.6p $&tstop uic
  let tend = time[length(time)-1]
  if tend < tstop*0.999
    echo "Error: the ring run stopped early"
    quit 1
  end
  let ring_vdd = v(vdd_ring)[0]
  set text_supply = "$&ring_vdd"
  let vdiff = v(p0) - v(p4)
  let ta = 0.45e-9
  let overflow = 0
  let j = 0
  while j < 5
    let ring_period = -1
    let ring_last = -1
    meas tran ring_period trig vdiff val=0 cross=1 td=$&ta targ vdiff val=0 cross=3 td=$&ta
    meas tran ring_last when vdiff=0 cross=3 td=$&ta
    if ring_period <= 0 or ring_last < 0 or ring_last > ta + ring_window
      let overflow = 1
      break
    end
    set text_period_$&j = "$&ring_period"
    let ta = ta + ring_window + 0.15e-9
    let j = j + 1
  end
  set text_overflow = "$&overflow"
  setplot const
  if $text_overflow = 1
    let ring_tries = ring_tries + 1
    if ring_tries > 2
      echo "Error: no ring period fits the window"
      quit 1
    end
    let ring_window = 2*ring_window
  else
    let ring_freq[0] = 1/$text_period_0
    let ring_freq[1] = 1/$text_period_1
    let ring_freq[2] = 1/$text_period_2
    let ring_freq[3] = 1/$text_period_3
    let ring_freq[4] = 1/$text_period_4
    let ring_supply = $text_supply
    let ring_done = 1
  end
end

* largest gain over the four steps; a band that is not monotonic fails
let ring_dv = (ring_supply - 0.35 - 0.15)/4
let j = 0
while j < 4
  let step_kvco = (ring_freq[j] - ring_freq[j+1])/ring_dv
  if step_kvco <= 0
    echo "Error: band 15 is not monotonic over the window"
    quit 1
  end
  let ring_kvco = max(ring_kvco, step_kvco)
  let j = j + 1
end

* no summary unless all three levels ran to the end and the filter and hold were measured
if levels_done < 3 or zfilter_ohm <= 0 or hold_ohm <= 0
  echo bench_failed = 1
  quit 1
end

echo mismatch_pct = $&worst_mismatch
echo null_offset_ps = $&worst_null
echo leak_na = $&worst_leak
echo reset_max_ps = $&reset_max
echo reset_min_ps = $&reset_min
echo icp_max_ua = $&icp_max
echo icp_min_ua = $&icp_min
echo small_gain_pct = $&small_gain_min
echo pump_phase_error_ps = $&worst_spe
echo vhold_v = $&vhold_open
echo vhold_ratio = $&hold_ratio
echo hold_ohm = $&hold_ohm
echo hold_tau_ns = $&hold_tau_ns
echo hold_settle_mv = $&hold_settle_mv
echo hold_source_settle_mv = $&hold_source_settle_mv
echo filter_c1_pf = $&filter_c1_pf
echo bias_hold_uw = $&bias_hold_uw
echo bias_uw = $&bias_max
echo pump_uw = $&pump_max
echo pfd_uw = $&pfd_max
echo zfilter_ohm = $&zfilter_ohm
echo lockwin_errors = $&lockwin_errors
let j = 0
while j < 5
  let ring_ghz = ring_freq[j]*1e-9
  echo "ring_f_v{$&j}_ghz = $&ring_ghz"
  let j = j + 1
end
let ring_kvco = ring_kvco*1e-9
echo kvco_ghz_v = $&ring_kvco

* own cpu time for the post script
shell cat /proc/$$/stat
.endc

.end
