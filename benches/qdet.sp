qdet and comparator testbench

.include ../spice/qdet.sp
.include ../spice/comparator.sp

.param edge=20p ref_period=4n step_time=16n stop_time=40n
.param fast_period={1/4.5g} slow_period={1/3g}
.param trim_cap=0.5f ramp_cm={0.22*vdd} ramp_span=1.5m

.subckt phase_driver in out trim vdd vss
Np1 inner in vdd vdd pmos_lvt l=20n nfin=2
Nn1 inner in vss vss nmos_lvt l=20n nfin=2
Np2 out inner vdd vdd pmos_lvt l=20n nfin=6
Nn2 out inner vss vss nmos_lvt l=20n nfin=6
Cinner inner vss {0.15f*wire}
Strim inner trim_node trim vss skew_switch
Ctrim trim_node vss {trim_cap}
Cload out vss 20f
.ends
.model skew_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* supplies
Vdrive vdd_drive 0 {vdd}
Vqdet_fast vdd_qdet_fast 0 {vdd}
Vqdet_slow vdd_qdet_slow 0 {vdd}
Vcomparator_fast vdd_comparator_fast 0 {vdd}
Vcomparator_slow vdd_comparator_slow 0 {vdd}
Vcomparator_ramp vdd_comparator_ramp 0 {vdd}

* control
Ven en_source 0 PULSE(0 {vdd} 0.2n 30p 30p 1u 2u)
Ren en_source en 100
Vclk clk_source 0 PULSE(0 {vdd} 2n 30p 30p {ref_period/2-30p} {ref_period})
Rclk clk_source clk 100
* chop toggles every cycle, 1 ns after clk falls
Vchop chop_source 0 PULSE(0 {vdd} 5n 30p 30p {ref_period-30p} {2*ref_period})
Rchop chop_source chop 100
* Q and Qb drivers take an extra load at step_time, and the skew is measured at the phases.
Vtrim trim_step 0 PWL(0 0 {step_time} 0 {step_time+20p} {vdd})
Vlow low 0 0
Vhigh high 0 {vdd}

* phases at 4.5 GHz
Vi_fast source_i_fast 0 PULSE(0 {vdd} 0 {edge} {edge} {fast_period/2-edge} {fast_period})
Vq_fast source_q_fast 0 PULSE(0 {vdd} {fast_period/4} {edge} {edge} {fast_period/2-edge} {fast_period})
Vib_fast source_ib_fast 0 PULSE(0 {vdd} {fast_period/2} {edge} {edge} {fast_period/2-edge} {fast_period})
Vqb_fast source_qb_fast 0 PULSE(0 {vdd} {3*fast_period/4} {edge} {edge} {fast_period/2-edge} {fast_period})
Xdrive_i_fast source_i_fast ck_i_fast low vdd_drive 0 phase_driver
Xdrive_q_fast source_q_fast ck_q_fast trim_step vdd_drive 0 phase_driver
Xdrive_ib_fast source_ib_fast ck_ib_fast low vdd_drive 0 phase_driver
Xdrive_qb_fast source_qb_fast ck_qb_fast trim_step vdd_drive 0 phase_driver
Xqdet_fast ck_i_fast ck_q_fast ck_ib_fast ck_qb_fast en vp_fast vn_fast vdd_qdet_fast 0 qdet
Xcomparator_fast vp_fast vn_fast clk chop decision_fast vdd_comparator_fast 0 comparator

* phases at 3.0 GHz
Vi_slow source_i_slow 0 PULSE(0 {vdd} 0 {edge} {edge} {slow_period/2-edge} {slow_period})
Vq_slow source_q_slow 0 PULSE(0 {vdd} {slow_period/4} {edge} {edge} {slow_period/2-edge} {slow_period})
Vib_slow source_ib_slow 0 PULSE(0 {vdd} {slow_period/2} {edge} {edge} {slow_period/2-edge} {slow_period})
Vqb_slow source_qb_slow 0 PULSE(0 {vdd} {3*slow_period/4} {edge} {edge} {slow_period/2-edge} {slow_period})
Xdrive_i_slow source_i_slow ck_i_slow low vdd_drive 0 phase_driver
Xdrive_q_slow source_q_slow ck_q_slow trim_step vdd_drive 0 phase_driver
Xdrive_ib_slow source_ib_slow ck_ib_slow low vdd_drive 0 phase_driver
Xdrive_qb_slow source_qb_slow ck_qb_slow trim_step vdd_drive 0 phase_driver
Xqdet_slow ck_i_slow ck_q_slow ck_ib_slow ck_qb_slow en vp_slow vn_slow vdd_qdet_slow 0 qdet
Xcomparator_slow vp_slow vn_slow clk chop decision_slow vdd_comparator_slow 0 comparator

* comparator threshold ramps
* The differential input rises by 0.15 mV a decision, so the first decision of one gives the threshold.
Vramp_p ramp_p_source 0 PWL(0 {ramp_cm-ramp_span/2} {stop_time} {ramp_cm+ramp_span/2})
Vramp_n ramp_n_source 0 PWL(0 {ramp_cm+ramp_span/2} {stop_time} {ramp_cm-ramp_span/2})
Rramp_p ramp_p_source ramp_p 40k
Rramp_n ramp_n_source ramp_n 40k
Cramp_p ramp_p 0 40f
Cramp_n ramp_n 0 40f
Xcomparator_straight ramp_p ramp_n clk low decision_straight vdd_comparator_ramp 0 comparator
Xcomparator_chopped ramp_p ramp_n clk high decision_chopped vdd_comparator_ramp 0 comparator

.options method=trap
* Preset the filters near their common mode to shorten the run.
.ic v(xqdet_fast.mid_p)={0.22*vdd} v(xqdet_fast.mid_n)={0.22*vdd} v(vp_fast)={0.22*vdd} v(vn_fast)={0.22*vdd}
.ic v(xqdet_slow.mid_p)={0.22*vdd} v(xqdet_slow.mid_n)={0.22*vdd} v(vp_slow)={0.22*vdd} v(vn_slow)={0.22*vdd}

.tran 1p {stop_time} 0 1p

.control
run
let half = v(vdd_drive)[0]/2
let ref_period = 4n
let step_time = 16n
let diff_fast = v(vp_fast) - v(vn_fast)
let diff_slow = v(vp_slow) - v(vn_slow)
let ramp_diff = v(ramp_p) - v(ramp_n)

* detector gain and settling
let t_start = 12.1n
meas tran i_before when v(ck_i_fast)=$&half rise=1 td=$&t_start
meas tran q_before when v(ck_q_fast)=$&half rise=1 td=$&i_before
meas tran ib_before when v(ck_ib_fast)=$&half rise=1 td=$&t_start
meas tran qb_before when v(ck_qb_fast)=$&half rise=1 td=$&ib_before
let t_start = 36.1n
meas tran i_after when v(ck_i_fast)=$&half rise=1 td=$&t_start
meas tran q_after when v(ck_q_fast)=$&half rise=1 td=$&i_after
meas tran ib_after when v(ck_ib_fast)=$&half rise=1 td=$&t_start
meas tran qb_after when v(ck_qb_fast)=$&half rise=1 td=$&ib_after
meas tran diff_fast_before avg diff_fast from=12n to=16n
meas tran diff_fast_after avg diff_fast from=36n to=40n
let t_start = 12.1n
meas tran i_slow_before when v(ck_i_slow)=$&half rise=1 td=$&t_start
meas tran q_slow_before when v(ck_q_slow)=$&half rise=1 td=$&i_slow_before
let t_start = 36.1n
meas tran i_slow_after when v(ck_i_slow)=$&half rise=1 td=$&t_start
meas tran q_slow_after when v(ck_q_slow)=$&half rise=1 td=$&i_slow_after
meas tran diff_slow_before avg diff_slow from=12n to=16n
meas tran diff_slow_after avg diff_slow from=36n to=40n
meas tran cm_fast avg v(vp_fast) from=12n to=16n
meas tran cm_slow avg v(vp_slow) from=12n to=16n
let skew_ps = (q_after - i_after - q_before + i_before)*1e12
let skew_b_ps = (qb_after - ib_after - qb_before + ib_before)*1e12
let skew_slow_ps = (q_slow_after - i_slow_after - q_slow_before + i_slow_before)*1e12
let gain_mv_per_ps = (diff_fast_after - diff_fast_before)*1e3/skew_ps
let gain_slow_mv_per_ps = (diff_slow_after - diff_slow_before)*1e3/skew_slow_ps
let detector_offset_ps = diff_fast_before*1e3/gain_mv_per_ps
let detector_offset_slow_ps = diff_slow_before*1e3/gain_slow_mv_per_ps
echo "skew_ps = $&skew_ps"
echo "skew_ibqb_ps = $&skew_b_ps"
echo "skew_slow_ps = $&skew_slow_ps"
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "gain_slow_mv_per_ps = $&gain_slow_mv_per_ps"
echo "detector_offset_ps = $&detector_offset_ps"
echo "detector_offset_slow_ps = $&detector_offset_slow_ps"
echo "common_mode_fast_v = $&cm_fast"
echo "common_mode_slow_v = $&cm_slow"

* settling after the skew step, sampled where the comparator samples
let step = diff_slow_after - diff_slow_before
let t_final = 2n + 9*ref_period - 20p
meas tran final find diff_slow at=$&t_final
let settle_ns = 0
let k = 4
while k < 9
  let t_sample = 2n + k*ref_period - 20p
  meas tran sample find diff_slow at=$&t_sample
  if abs(sample - final) > 0.02*abs(step)
    let settle_ns = (t_sample - step_time)*1e9 + 4
  end
  let k = k + 1
end
echo "settle_ns = $&settle_ns"

* ripple at N = 12
meas tran ripple_max max diff_slow from=12n to=16n
meas tran ripple_min min diff_slow from=12n to=16n
let ripple_mv = (ripple_max - ripple_min)*1e3
echo "ripple_mv = $&ripple_mv"

* comparator on the detector, chop alternating
let agree = 0
let k = 5
while k < 10
  let t_decided = 2n + k*ref_period + 1n
  meas tran decision find v(decision_fast) at=$&t_decided
  if decision > half
    let agree = agree + 1
  end
  let k = k + 1
end
echo "decisions_after_step = $&agree"

* comparator thresholds
let offset_mv = 0
let offset_chopped_mv = 0
let previous = 0
let k = 0
while k < 10
  let t_sample = 2n + k*ref_period
  let t_decided = t_sample + 1n
  meas tran input find ramp_diff at=$&t_sample
  meas tran straight find v(decision_straight) at=$&t_decided
  meas tran chopped find v(decision_chopped) at=$&t_decided
  if straight > half
    if offset_mv = 0
      let offset_mv = (input + previous)*1e3/2
    end
  end
  if chopped > half
    if offset_chopped_mv = 0
      let offset_chopped_mv = (input + previous)*1e3/2
    end
  end
  let previous = input
  let k = k + 1
end
echo "offset_mv = $&offset_mv"
echo "offset_chopped_mv = $&offset_chopped_mv"

* delay and power at 4.5 GHz
meas tran q_time when v(decision_straight)=$&half rise=1 td=2.5n
let clk_time = 2n + floor((q_time - 2n)/ref_period)*ref_period + 15p
let delay_ps = (q_time - clk_time)*1e12
echo "delay_ps = $&delay_ps"
meas tran current_qdet avg i(Vqdet_fast) from=36n to=40n
meas tran current_comparator avg i(Vcomparator_fast) from=36n to=40n
let qdet_power_uw = -current_qdet*v(vdd_drive)[0]*1e6
let comparator_power_uw = -current_comparator*v(vdd_drive)[0]*1e6
echo "qdet_power_uw = $&qdet_power_uw"
echo "comparator_power_uw = $&comparator_power_uw"
.endc

.end
