`timescale 1ps/1fs

module logic_tb;
  import kunqgen_params::*;

  localparam real HALF_PS = 2000.0;
  localparam real REF_HZ = 250.0e6;
  localparam int CTRL = 0, NDIV = 1, TRIM_IQ = 3, STATUS = 4, TRIM_I = 5, TRIM_Q = 6, OFFSET = 7;
  localparam int RESET = 0, BIAS = 1, SEARCH = 2, LOCK = 3, CALIBRATION = 4, TRACKING = 5, LOW_POWER = 6;

  // 12 us covers bias, two searches and the lock time-out; a slip must show within 2 us
  localparam int LOCK_CYCLES = 3000;
  localparam int LOSS_CYCLES = 500;
  localparam int SETTLE_CYCLES = 300;
  localparam int COUNT_CYCLES = 64;
  localparam int WAKE_CYCLES = 16;

  // div_rst stays high for four cycles after the write has been taken
  localparam int DIV_RESET_CYCLES = 6;

  // a skew past trim_iq's reach, in steps beyond its end
  localparam real SATURATE_STEPS = 48.0;

  // start to qvalid
  localparam real LOCK_TIME_LIMIT_US = 5.0;

  // a tracking round is about 240 cycles: three codes served for 64 decisions each, and the offset search
  localparam int DRIFT_CYCLES = 750;
  localparam int OFFSET_DRIFT_CYCLES = 600;
  localparam real OFFSET_DRIFT_V = 3.0e-3;
  localparam real OLD_OFFSET_V = 6.0e-3;

  // calibration time-out of the loop
  localparam int TIMEOUT_CYCLES = 640;

  // reference cycles averaged for the residual skews
  localparam int SKEW_CYCLES = 32;

  // each search count resolves 1/64 of the target, and two counts are compared
  localparam real BAND_TOLERANCE = 2.0 / 64.0;

  // every band this far below the target at its fastest
  localparam real UNREACHABLE = 0.8;

  logic ref_in = 0;
  logic rst_n = 1, reg_write = 0;
  logic [2:0] reg_addr = STATUS;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic ck_i, ck_q, ck_ib, ck_qb, locked;
  real vctrl;

  kunqgen_top dut (.ref_in, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                   .ck_i, .ck_q, .ck_ib, .ck_qb, .locked, .vctrl);

  always #(HALF_PS) ref_in = ~ref_in;

  int failures = 0;
  int cases = 0;
  int case_failures;
  string case_name, case_notes;
  int ref_count = 0;
  int ndiv_write_count = -1000;
  int ck_i_edges = 0;
  int searches = 0;
  bit table_reported = 0;
  bit qvalid_reported = 0;
  int last_state = RESET;
  real tracking_ps = -1.0;
  real search_vctrl = 0.0;

  // case bookkeeping
  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    case_notes = "";
    table_reported = 0;
    qvalid_reported = 0;
    searches = 0;
    tracking_ps = -1.0;
  endtask

  task automatic check(bit condition, string what);
    if (!condition) begin
      case_failures++;
      failures++;
      case_notes = case_notes == "" ? what : {case_notes, "; ", what};
    end
  endtask

  task automatic end_case();
    cases++;
    if (case_failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL (%s)", case_name, case_notes);
  endtask

  // monitors on the logic's own clock
  always @(posedge ck_i) ck_i_edges++;

  // enables against the sequencer's table: bias_en, ring_en, pfd_en, vhold_en, qen, div_rst
  always @(negedge dut.ref_clk) begin
    int state;
    logic [5:0] expected, actual, care;
    ref_count++;
    state = int'(dut.logic_block.state);
    care = 6'b111111;
    case (state)
      RESET:       expected = 6'b000111;
      BIAS:        expected = 6'b100111;
      SEARCH:      expected = 6'b110110;
      LOCK, CALIBRATION, TRACKING: expected = 6'b111010;
      LOW_POWER: begin
        expected = 6'b111000;
        care[1] = 1'b0;
      end
      default:     expected = 6'bxxxxxx;
    endcase
    if (state >= SEARCH && ref_count - ndiv_write_count <= DIV_RESET_CYCLES) care[0] = 1'b0;
    actual = {dut.bias_en, dut.ring_en, dut.pfd_en, dut.vhold_en, dut.qen, dut.div_rst};
    if (((actual ^ expected) & care) !== 6'b000000 && !table_reported) begin
      table_reported = 1;
      check(0, $sformatf("state %0d drives enables %b, the table gives %b", state, actual, expected));
    end
    if (dut.logic_block.qvalid !== (state == TRACKING) && !qvalid_reported) begin
      qvalid_reported = 1;
      check(0, $sformatf("qvalid %b in state %0d", dut.logic_block.qvalid, state));
    end
    if (last_state == SEARCH && state == LOCK) begin
      searches++;
      check_band(search_vctrl);
    end
    if (state == SEARCH) search_vctrl = vctrl;
    if (state == TRACKING && tracking_ps < 0.0) tracking_ps = $realtime;
    last_state = state;
  end

  // the band kept must be the nearest to the target at the vctrl of the search, within the count's
  // resolution. The first pump pulse moves vctrl at once, so the level is taken in the search state.
  function automatic real band_error(int band, real level, real target_hz);
    real ratio = ring_hz(band, level) * dut.drift / target_hz;
    return ratio > 1.0 ? ratio - 1.0 : 1.0 - ratio;
  endfunction

  task automatic check_band(real level);
    int n = 4 * (3 + int'(dut.p4)) + int'(dut.s);
    int chosen = int'(dut.band);
    int best = 0;
    real target_hz = n * REF_HZ;
    for (int band = 1; band < 16; band++)
      if (band_error(band, level, target_hz) < band_error(best, level, target_hz)) best = band;
    check(band_error(chosen, level, target_hz) <= band_error(best, level, target_hz) + BAND_TOLERANCE,
          $sformatf("search kept band %0d (%.1f %% off) where band %0d is %.1f %% off at %.3f V, N = %0d", chosen,
                    100.0 * band_error(chosen, level, target_hz), best, 100.0 * band_error(best, level, target_hz),
                    level, n));
  endtask

  // register port, driven on ref's falling edge so that one rising edge takes the strobe
  task automatic write_register(int address, int value);
    @(negedge ref_in);
    reg_addr = 3'(address);
    reg_wdata = 8'(value);
    reg_write = 1;
    @(negedge ref_in);
    reg_write = 0;
    reg_addr = STATUS;
    if (address == NDIV) ndiv_write_count = ref_count;
  endtask

  task automatic read_register(int address, output logic [7:0] value);
    reg_addr = 3'(address);
    #1;
    value = reg_rdata;
    reg_addr = STATUS;
    #1;
  endtask

  function automatic int state_of(logic [7:0] status);
    return int'(status[6:4]);
  endfunction

  function automatic string flags(logic [7:0] status);
    return $sformatf("state %0d qvalid %0d locked %0d fail_band %0d fail_lock %0d fail_trim %0d",
                     status[6:4], status[7], status[0], status[1], status[2], status[3]);
  endfunction

  // codes as the registers read them: trim_iq, trim_i, trim_q and the offset code
  typedef struct {
    int iq;
    int i;
    int q;
    int offset;
  } codes_t;

  task automatic read_codes(output codes_t codes);
    logic [7:0] value;
    read_register(TRIM_IQ, value);
    codes.iq = int'($signed(value));
    read_register(TRIM_I, value);
    codes.i = int'($signed(value));
    read_register(TRIM_Q, value);
    codes.q = int'($signed(value));
    read_register(OFFSET, value);
    codes.offset = int'($signed(value));
  endtask

  // Tracking is a bang-bang loop with no dead zone, so a code whose null lies between two codes moves
  // between them; its mean over ten reads a hundred cycles apart (about four tracking rounds) says where
  // the null lies.
  task automatic mean_iq(output real mean);
    codes_t codes;
    mean = 0.0;
    for (int k = 0; k < 10; k++) begin
      read_codes(codes);
      mean += codes.iq / 10.0;
      cycles(100);
    end
  endtask

  function automatic string show(codes_t codes);
    return $sformatf("trim_iq %0d trim_i %0d trim_q %0d offset %0d", codes.iq, codes.i, codes.q, codes.offset);
  endfunction

  function automatic int distance(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge ref_in);
  endtask

  // cycles until the state is reached, or -1
  task automatic wait_state(int target, int limit, output int waited);
    logic [7:0] status;
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (state_of(status) == target) begin
        waited = cycle + 1;
        return;
      end
    end
  endtask

  // cycles until locked falls, or -1
  task automatic wait_loss(int limit, output int waited);
    logic [7:0] status;
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (status[0] == 1'b0) begin
        waited = cycle + 1;
        return;
      end
    end
  endtask

  // bench hooks of the models
  task automatic set_hooks(real iq_s, real i_s, real q_s, real offset_v);
    dut.analog.xquadbuf.extra_iq_skew_s = iq_s;
    dut.analog.xquadbuf.extra_i_pair_skew_s = i_s;
    dut.analog.xquadbuf.extra_q_pair_skew_s = q_s;
    dut.analog.xcomparator.extra_offset_v = offset_v;
  endtask

  // residual skews at the outputs, in ps, over rising edges of the four clocks
  real edge_i = -1.0, edge_q = -1.0, edge_ib = -1.0, edge_qb = -1.0;
  real sum_iq, sum_i, sum_q;
  int measured = 0;
  bit measuring = 0;

  always @(posedge ck_q) edge_q = $realtime;
  always @(posedge ck_ib) edge_ib = $realtime;
  always @(posedge ck_qb) edge_qb = $realtime;
  always @(posedge ck_i) begin
    real now, a, b, c, d;
    now = $realtime;
    if (measuring && edge_i > 0.0 && edge_q > edge_i && edge_ib > edge_q && edge_qb > edge_ib) begin
      a = edge_q - edge_i;
      b = edge_ib - edge_q;
      c = edge_qb - edge_ib;
      d = now - edge_qb;
      sum_iq += (a + c - b - d) / 4.0;
      sum_i += (a + b - c - d) / 2.0;
      sum_q += (b + c - d - a) / 2.0;
      measured++;
    end
    edge_i = now;
  end

  // each pairing's residual must lie within one step of its code, plus the detector's own offset
  // referred to that pairing
  task automatic check_skews(string what);
    real residual[3], step[3], weight[3], limit;
    string names[3];
    sum_iq = 0.0;
    sum_i = 0.0;
    sum_q = 0.0;
    measured = 0;
    measuring = 1;
    cycles(SKEW_CYCLES);
    measuring = 0;
    check(measured >= SKEW_CYCLES, $sformatf("%s: %0d clock cycles measured", what, measured));
    if (measured == 0) return;
    residual[0] = sum_iq / measured;
    residual[1] = sum_i / measured;
    residual[2] = sum_q / measured;
    step[0] = get("quadbuf_step_iq_s");
    step[1] = get("quadbuf_step_i_s");
    step[2] = get("quadbuf_step_q_s");
    weight[0] = 4.0;
    weight[1] = 2.0;
    weight[2] = 2.0;
    names[0] = "iq";
    names[1] = "i";
    names[2] = "q";
    for (int k = 0; k < 3; k++) begin
      limit = (step[k] + magnitude(get("qdet_offset_v")) / (weight[k] * get("qdet_gain_v_per_s"))) * 1e12 + 0.02;
      check(magnitude(residual[k]) <= limit, $sformatf("%s: %s skew %.3f ps after calibration, limit %.3f ps",
                                                    what, names[k], residual[k], limit));
    end
  endtask

  function automatic real offset_null(real extra_v);
    return (get("comparator_offset_v") + extra_v) / get("comparator_step_v");
  endfunction

  task automatic check_offset(string what, int code, real extra_v);
    real null_code = offset_null(extra_v);
    check(code >= null_code - 1.0 && code <= null_code + 1.0,
          $sformatf("%s: offset code %0d, the comparator's null at %.2f", what, code, null_code));
  endtask

  // the register port is usable once the release has passed the two synchronising flip-flops
  task automatic power_on(real drift);
    rst_n = 0;
    dut.drift = drift;
    set_hooks(0.0, 0.0, 0.0, 0.0);
    cycles(4);
    @(negedge ref_in);
    rst_n = 1;
    cycles(3);
  endtask

  // start low holds the sequencer in reset while N is written, and its rising edge calibrates from scratch
  task automatic start_at(int n, real drift);
    power_on(drift);
    write_register(CTRL, 0);
    write_register(NDIV, n);
    write_register(CTRL, 1);
  endtask

  task automatic check_divider(int n, string what);
    int first;
    check(dut.p4 === 1'(n >= 16) && dut.s === 2'(n >= 16 ? n - 16 : n - 12),
          $sformatf("%s: p4 %b s %b for N = %0d", what, dut.p4, dut.s, n));
    @(posedge ref_in);
    first = ck_i_edges;
    cycles(COUNT_CYCLES);
    check((ck_i_edges - first - n * COUNT_CYCLES) inside {[-1 : 1]},
          $sformatf("%s: %0d ck_i edges in %0d reference cycles at N = %0d", what, ck_i_edges - first,
                    COUNT_CYCLES, n));
  endtask

  task automatic expect_tracking(string what, int n, int limit);
    logic [7:0] status;
    int waited;
    wait_state(TRACKING, limit, waited);
    read_register(STATUS, status);
    check(waited >= 0, $sformatf("%s: no tracking within %0d cycles, %s", what, limit, flags(status)));
    if (waited < 0) return;
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    check(status[0] == 1'b1 && locked === 1'b1, $sformatf("%s: not locked in tracking, %s", what, flags(status)));
    check(status[3:1] == 3'b000, $sformatf("%s: fail flag in tracking, %s", what, flags(status)));
    check(status[7] == (state_of(status) == TRACKING), $sformatf("%s: qvalid wrong, %s", what, flags(status)));
    check_divider(n, what);
  endtask

  // cycles until qvalid rises, or -1
  task automatic wait_qvalid(int limit, output int waited);
    logic [7:0] status;
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (status[7] == 1'b1) begin
        waited = cycle + 1;
        return;
      end
    end
  endtask

  // lock from reset at every N; the lock time runs from the start write to qvalid
  task automatic lock_every_n();
    real start_ps, lock_us;
    int waited;
    for (int n = 12; n <= 18; n++) begin
      begin_case($sformatf("lock_n%0d", n));
      start_at(n, 1.0);
      start_ps = $realtime - HALF_PS;
      wait_qvalid(LOCK_CYCLES, waited);
      lock_us = (($realtime - start_ps) * 1e-6);
      check(waited >= 0, "qvalid never rose");
      if (waited >= 0) begin
        $display("lock_time_us_n%0d = %.4f", n, lock_us);
        check(lock_us <= LOCK_TIME_LIMIT_US, $sformatf("lock time %.3f us", lock_us));
      end
      expect_tracking("from reset", n, LOCK_CYCLES);
      check_skews("from reset");
      check(searches >= 1, "no band search");
      end_case();
    end
  endtask

  // a skew a trim cannot reach: that code ends at its stop with fail_trim set, and the loop stays locked
  task automatic trim_saturates(string name, real steps);
    logic [7:0] status;
    codes_t codes;
    int waited;
    real step = get("quadbuf_step_iq_s");
    begin_case(name);
    start_at(12, 1.0);
    dut.analog.xquadbuf.extra_iq_skew_s = -(get("quadbuf_iq_skew_s") + step * steps);
    wait_state(TRACKING, LOCK_CYCLES, waited);
    check(waited >= 0, "no tracking");
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    read_codes(codes);
    check(status[3] == 1'b1, $sformatf("fail_trim low with trim_iq's null at %.0f, %s", steps, flags(status)));
    check(status[2:1] == 2'b00 && status[0] == 1'b1, $sformatf("lock lost or flagged, %s", flags(status)));
    check(codes.iq == (steps < 0.0 ? -64 : 63), $sformatf("%s at the end of calibration", show(codes)));
    end_case();
  endtask

  // illegal N: rejected with n_err, the old N kept and the loop left alone; a legal write clears n_err
  task automatic ndiv_rejected();
    logic [7:0] status, ndiv;
    int waited, searched;
    begin_case("ndiv_rejected");
    start_at(14, 1.0);
    expect_tracking("from reset", 14, LOCK_CYCLES);
    for (int k = 0; k < 2; k++) begin
      int value = k == 0 ? 19 : 11;
      searched = searches;
      write_register(NDIV, value);
      cycles(20);
      read_register(NDIV, ndiv);
      read_register(STATUS, status);
      check(ndiv[4:0] == 5'd14, $sformatf("ndiv reads %0d after a write of %0d", ndiv[4:0], value));
      check(ndiv[7] == 1'b1, $sformatf("n_err low after a write of %0d", value));
      check(state_of(status) == TRACKING && status[0] == 1'b1 && searches == searched,
            $sformatf("loop disturbed by a rejected write of %0d, %s", value, flags(status)));
      check(dut.p4 === 1'b0 && dut.s === 2'd2, $sformatf("p4 %b s %b after a write of %0d", dut.p4, dut.s, value));
      write_register(NDIV, 14);
      cycles(2);
      read_register(STATUS, status);
      read_register(NDIV, ndiv);
      check(ndiv[7] == 1'b0, "n_err still set after a legal write");
      check(state_of(status) == SEARCH, $sformatf("no restart after a legal write, %s", flags(status)));
      expect_tracking($sformatf("after the rejected %0d", value), 14, LOCK_CYCLES);
    end
    end_case();
  endtask

  // a drift that the held band cannot follow, with div early (ring fast) or late
  task automatic slip(string name, real drift, bit low_power);
    int waited, searched;
    begin_case(name);
    start_at(15, 1.0);
    expect_tracking("first lock", 15, LOCK_CYCLES);
    if (low_power) begin
      write_register(CTRL, 3);
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no low-power mode");
    end
    searched = searches;
    dut.drift = drift;
    wait_loss(LOSS_CYCLES, waited);
    check(waited >= 0, $sformatf("lock held with drift %.2f", drift));
    if (waited >= 0) $display("loss_cycles_%s = %0d", name, waited);
    expect_tracking("relock", 15, LOCK_CYCLES);
    check(searches > searched, "no band search after the loss");
    if (low_power) begin
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no return to low-power mode");
    end
    end_case();
  endtask

  task automatic relock_after_ndiv(string name, bit low_power);
    logic [7:0] status;
    int waited, searched;
    begin_case(name);
    start_at(18, 1.0);
    expect_tracking("first lock", 18, LOCK_CYCLES);
    if (low_power) begin
      write_register(CTRL, 3);
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no low-power mode");
    end
    searched = searches;
    write_register(NDIV, 13);
    cycles(2);
    read_register(STATUS, status);
    check(state_of(status) == SEARCH, $sformatf("no restart after the ndiv write, %s", flags(status)));
    check(dut.qen === 1'b1, "qen low after the ndiv write");
    check(dut.div_rst === 1'b1, "divider not held after the ndiv write");
    expect_tracking("relock at N = 13", 13, LOCK_CYCLES);
    check(searches > searched, "no band search after the ndiv write");
    if (low_power) begin
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no return to low-power mode");
    end
    end_case();
  endtask

  // lp_req in calibration must wait for tracking with qen high; leaving, qen leads tracking by 16 cycles
  // and the code is the one held on entry
  task automatic low_power_waits();
    logic [7:0] status;
    codes_t held, woken;
    int waited, next_state = -1, qen_cycle = -1, track_cycle = -1;
    bit qen_dropped = 0;
    begin_case("low_power_waits");
    start_at(18, 1.0);
    wait_state(CALIBRATION, LOCK_CYCLES, waited);
    check(waited >= 0, "calibration never reached");
    write_register(CTRL, 3);
    for (int cycle = 0; cycle < LOCK_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (state_of(status) != CALIBRATION) begin
        next_state = state_of(status);
        break;
      end
      if (dut.qen !== 1'b1) qen_dropped = 1;
    end
    check(next_state == TRACKING, $sformatf("calibration left for state %0d", next_state));
    check(!qen_dropped, "qen fell during calibration");
    read_codes(held);
    wait_state(LOW_POWER, 200, waited);
    check(waited >= 0, "no low-power mode after tracking");
    cycles(20);
    read_register(STATUS, status);
    check(status[3:0] == 4'b0001, $sformatf("fail flag or no lock, %s", flags(status)));
    check(dut.qen === 1'b0, "qen high in low-power mode");
    write_register(CTRL, 1);
    for (int cycle = 0; cycle < 4 * WAKE_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (qen_cycle < 0 && dut.qen === 1'b1) qen_cycle = cycle;
      if (state_of(status) == TRACKING) begin
        track_cycle = cycle;
        break;
      end
    end
    check(qen_cycle >= 0 && track_cycle - qen_cycle >= WAKE_CYCLES,
          $sformatf("qen high at cycle %0d and tracking at %0d after lp_req fell", qen_cycle, track_cycle));
    read_codes(woken);
    check(woken.iq == held.iq && woken.i == held.i && woken.q == held.q,
          $sformatf("%s after waking, %s held", show(woken), show(held)));
    end_case();
  endtask

  // every band out of reach: the re-search fails, both flags rise and the sequencer waits in lock
  task automatic band_unreachable();
    logic [7:0] status;
    real fastest = 0.0;
    begin_case("band_unreachable");
    for (int band = 0; band < 16; band++) begin
      if (ring_hz(band, 0.0) > fastest) fastest = ring_hz(band, 0.0);
      if (ring_hz(band, get("vdd_v")) > fastest) fastest = ring_hz(band, get("vdd_v"));
    end
    power_on(UNREACHABLE * 18.0 * REF_HZ / fastest);
    for (int cycle = 0; cycle < 2 * LOCK_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (status[2]) break;
    end
    check(status[1] == 1'b1, $sformatf("fail_band low, %s", flags(status)));
    check(status[2] == 1'b1, $sformatf("fail_lock low, %s", flags(status)));
    check(searches == 2, $sformatf("%0d band searches before fail_lock", searches));
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    check(state_of(status) == LOCK && status[2:1] == 2'b11 && status[0] == 1'b0,
          $sformatf("not waiting in lock with both flags, %s", flags(status)));
    end_case();
  endtask

  // calibrate at N = 15 with the hooks as set, and wait a settled stretch of tracking
  task automatic calibrated(string what, output codes_t codes, output logic [7:0] status);
    int waited;
    wait_state(TRACKING, LOCK_CYCLES, waited);
    check(waited >= 0, $sformatf("%s: no tracking", what));
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    read_codes(codes);
  endtask

  // a comparator offset several times the signal of one step: the offset code ends at its null and
  // the clock codes are those of no offset
  task automatic offset_large(string name, real offset_v);
    logic [7:0] status;
    codes_t codes;
    begin_case(name);
    start_at(15, 1.0);
    dut.analog.xcomparator.extra_offset_v = offset_v;
    calibrated("offset", codes, status);
    check(status[3:0] == 4'b0001, $sformatf("fail flag or no lock, %s", flags(status)));
    check_offset("calibration", codes.offset, offset_v);
    check_skews("calibration");
    $display("codes_%s: %s", name, show(codes));
    end_case();
  endtask

  // a pair skew that only its own trim removes: that code moves by the skew and the other pair's code stays.
  // The hook holds (a + c - b - d) at code 0, so once the pair's own code has moved its edge back, trim_iq
  // moves by half the skew as well.
  task automatic pair_skew(string name, bit q_pair, real steps);
    logic [7:0] status;
    codes_t base, codes;
    int moved;
    real base_iq, iq_mean, iq_moved, iq_expected;
    real step = get(q_pair ? "quadbuf_step_q_s" : "quadbuf_step_i_s");
    begin_case(name);
    start_at(15, 1.0);
    calibrated("without the skew", base, status);
    mean_iq(base_iq);
    start_at(15, 1.0);
    if (q_pair) dut.analog.xquadbuf.extra_q_pair_skew_s = steps * step;
    else        dut.analog.xquadbuf.extra_i_pair_skew_s = steps * step;
    calibrated("with the skew", codes, status);
    mean_iq(iq_mean);
    check(status[3:0] == 4'b0001, $sformatf("fail flag or no lock, %s", flags(status)));
    moved = q_pair ? codes.q - base.q : codes.i - base.i;
    iq_moved = iq_mean - base_iq;
    iq_expected = (q_pair ? 1.0 : -1.0) * steps * step / (2.0 * get("quadbuf_step_iq_s"));
    check(distance(moved, -$rtoi(steps)) <= 1, $sformatf("%s moved by %0d for a skew of %.0f steps",
                                                         q_pair ? "trim_q" : "trim_i", moved, steps));
    check(distance(q_pair ? codes.i : codes.q, q_pair ? base.i : base.q) <= 1
          && magnitude(iq_moved - iq_expected) <= 1.0,
          $sformatf("%s, %s without the skew, trim_iq's mean moved by %.1f, expected %.2f", show(codes),
                    show(base), iq_moved, iq_expected));
    check_skews("with the skew");
    end_case();
  endtask

  // one code's null one step inside an end (no flag) or four steps beyond it and beyond what the offsets move it
  // (fail_trim, code at the end)
  task automatic trim_end(int which, bit high, bit beyond);
    logic [7:0] status;
    codes_t codes;
    string name, side, where;
    real step_iq = get("quadbuf_step_iq_s"), step_i = get("quadbuf_step_i_s"), step_q = get("quadbuf_step_q_s");
    real skew_i = get("quadbuf_i_pair_skew_s"), skew_q = get("quadbuf_q_pair_skew_s");
    // The detector's own offset moves each null by up to this many steps, because the offset search at qsel 3
    // sees only the comparator's.
    real volts_a_step = (which == 0 ? 4.0 : 2.0) * get("qdet_gain_v_per_s")
                        * (which == 0 ? step_iq : (which == 1 ? step_i : step_q));
    real shift = magnitude(get("qdet_offset_v")) / volts_a_step;
    // The offset search leaves up to half a comparator step, which one chop state adds to the detector's
    // offset, so a null is beyond an end in both chop states only past both.
    real residual = get("comparator_step_v") / 2.0 / volts_a_step;
    real beyond_steps = 4.0 + $ceil(shift + residual);
    real null_code = high ? (beyond ? 63.0 + beyond_steps : 62.0) : (beyond ? -64.0 - beyond_steps : -63.0);
    int code, end_code = high ? 63 : -64;
    name = which == 0 ? "iq" : (which == 1 ? "i" : "q");
    side = high ? "high" : "low";
    where = beyond ? "beyond" : "inside";
    begin_case($sformatf("trim_%s_%s_%s", name, side, where));
    start_at(15, 1.0);
    case (which)
      0: dut.analog.xquadbuf.extra_iq_skew_s = -(get("quadbuf_iq_skew_s") + (skew_i - skew_q) / 2.0 + step_iq * null_code);
      1: dut.analog.xquadbuf.extra_i_pair_skew_s = -(skew_i + step_i * null_code);
      default: dut.analog.xquadbuf.extra_q_pair_skew_s = -(skew_q + step_q * null_code);
    endcase
    calibrated("at the end", codes, status);
    code = which == 0 ? codes.iq : (which == 1 ? codes.i : codes.q);
    check(status[2:0] == 3'b001, $sformatf("lock lost or flagged, %s", flags(status)));
    if (beyond) begin
      check(status[3] == 1'b1, $sformatf("fail_trim low with the null at %.1f, %s", null_code, flags(status)));
      check(code == end_code, $sformatf("%s with the null at %.1f", show(codes), null_code));
    end else begin
      check(status[3] == 1'b0, $sformatf("fail_trim set with the null at %.1f, %s", null_code, flags(status)));
      check(code >= null_code - 1.0 - shift && code <= null_code + 1.0 + shift,
            $sformatf("%s with the null at %.1f and the detector's offset worth %.1f steps", show(codes), null_code,
                      shift));
      check_skews("inside the end");
    end
    end_case();
  endtask

  // a drift in tracking whose signal is smaller than the comparator offset found at calibration;
  // the offset trim lets tracking remove it
  task automatic tracking_drift();
    logic [7:0] status;
    codes_t start_codes, end_codes;
    real step = get("quadbuf_step_i_s");
    int steps = $rtoi(0.7 * OLD_OFFSET_V / (2.0 * get("qdet_gain_v_per_s") * step));
    int wait_cycles;
    begin_case("tracking_drift");
    start_at(15, 1.0);
    dut.analog.xcomparator.extra_offset_v = OLD_OFFSET_V;
    calibrated("calibration", start_codes, status);
    check(steps >= 1, "drift of less than one step");
    dut.analog.xquadbuf.extra_i_pair_skew_s = steps * step;
    // trim_i is served for a third of each round and steps once for a net count of eight decisions
    wait_cycles = DRIFT_CYCLES + 64 * steps;
    cycles(wait_cycles);
    read_register(STATUS, status);
    read_codes(end_codes);
    check(status[3:0] == 4'b0001, $sformatf("fail flag or no lock, %s", flags(status)));
    check(distance(end_codes.i - start_codes.i, -steps) <= 1,
          $sformatf("trim_i moved by %0d in %0d cycles for a drift of %0d steps (%.2f mV against %.1f mV)",
                    end_codes.i - start_codes.i, wait_cycles, steps,
                    2e3 * get("qdet_gain_v_per_s") * step * steps, 1e3 * OLD_OFFSET_V));
    check_skews("after the drift");
    end_case();
  endtask

  // the comparator's offset moves after calibration; the search between rounds follows it and the
  // clock codes stay
  task automatic offset_drift();
    logic [7:0] status;
    codes_t start_codes, end_codes;
    begin_case("offset_drift");
    start_at(15, 1.0);
    calibrated("calibration", start_codes, status);
    dut.analog.xcomparator.extra_offset_v = OFFSET_DRIFT_V;
    cycles(OFFSET_DRIFT_CYCLES);
    read_register(STATUS, status);
    read_codes(end_codes);
    check(status[3:0] == 4'b0001, $sformatf("fail flag or no lock, %s", flags(status)));
    check_offset($sformatf("%0d cycles after the drift", OFFSET_DRIFT_CYCLES), end_codes.offset, OFFSET_DRIFT_V);
    check(distance(end_codes.iq, start_codes.iq) <= 1 && distance(end_codes.i, start_codes.i) <= 1 && distance(end_codes.q, start_codes.q) <= 1,
          $sformatf("%s after the offset drift, %s before", show(end_codes), show(start_codes)));
    end_case();
  endtask

  // decisions withheld from the loop in calibration: the time-out ends it with fail_trim, and tracking
  // follows with the loop locked
  task automatic calibration_timeout();
    logic [7:0] status;
    int waited;
    begin_case("calibration_timeout");
    start_at(14, 1.0);
    wait_state(CALIBRATION, LOCK_CYCLES, waited);
    check(waited >= 0, "calibration never reached");
    force dut.logic_block.quadloop.qen = 1'b0;
    wait_state(TRACKING, TIMEOUT_CYCLES + 10, waited);
    release dut.logic_block.quadloop.qen;
    check(waited > TIMEOUT_CYCLES - 10, $sformatf("tracking %0d cycles after calibration began", waited));
    read_register(STATUS, status);
    check(status[3] == 1'b1 && status[2:0] == 3'b001, $sformatf("after the time-out, %s", flags(status)));
    end_case();
  endtask

  // qvalid low until calibration ends and in low-power mode, high again after waking
  task automatic qvalid_cases();
    logic [7:0] status;
    int waited, cycle;
    bit early = 0;
    begin_case("qvalid");
    start_at(16, 1.0);
    for (cycle = 0; cycle < LOCK_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (state_of(status) == TRACKING) break;
      if (status[7]) early = 1;
    end
    check(!early, "qvalid high before calibration ended");
    check(state_of(status) == TRACKING && status[7] == 1'b1, $sformatf("in tracking, %s", flags(status)));
    write_register(CTRL, 3);
    wait_state(LOW_POWER, 100, waited);
    check(waited >= 0, "no low-power mode");
    cycles(20);
    read_register(STATUS, status);
    check(status[7] == 1'b0, $sformatf("qvalid high in low-power mode, %s", flags(status)));
    write_register(CTRL, 1);
    cycles(2);
    read_register(STATUS, status);
    check(status[7] == 1'b0, $sformatf("qvalid high while waking, %s", flags(status)));
    wait_state(TRACKING, 4 * WAKE_CYCLES, waited);
    read_register(STATUS, status);
    check(status[7] == 1'b1, $sformatf("qvalid low after waking, %s", flags(status)));
    end_case();
  endtask

  initial begin
    $display("corner %s", corner);

    lock_every_n();
    ndiv_rejected();
    low_power_waits();
    trim_saturates("trim_saturates_low", -64.0 - SATURATE_STEPS);
    trim_saturates("trim_saturates_high", 63.0 + SATURATE_STEPS);
    slip("early", 1.10, 0);
    slip("late", 0.90, 0);
    slip("early_low_power", 1.10, 1);
    slip("late_low_power", 0.90, 1);
    relock_after_ndiv("ndiv_relock", 0);
    relock_after_ndiv("ndiv_relock_low_power", 1);
    band_unreachable();
    offset_large("offset_large_positive", 8.0e-3);
    offset_large("offset_large_negative", -6.0e-3);
    pair_skew("i_pair_skew", 0, 10.0);
    pair_skew("q_pair_skew", 1, -10.0);
    for (int which = 0; which < 3; which++)
      for (int high = 0; high < 2; high++)
        for (int beyond = 0; beyond < 2; beyond++)
          trim_end(which, high, beyond);
    tracking_drift();
    offset_drift();
    qvalid_cases();
    calibration_timeout();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
