`timescale 1ps/1fs

module logic_tb;
  import kunqgen_params::*;

  localparam real HALF_PS = 2000.0;
  localparam real REF_HZ = 250.0e6;
  localparam int CTRL = 0, NDIV = 1, STATUS = 4;
  localparam int RESET = 0, BIAS = 1, SEARCH = 2, LOCK = 3, CALIBRATION = 4, TRACKING = 5, LOW_POWER = 6;

  // 12 us covers bias, two searches and the lock time-out; a slip must show within 2 us
  localparam int LOCK_CYCLES = 3000;
  localparam int LOSS_CYCLES = 500;
  localparam int SETTLE_CYCLES = 300;
  localparam int COUNT_CYCLES = 64;
  localparam int WAKE_CYCLES = 16;

  // div_rst stays high for four cycles after the write has been taken
  localparam int DIV_RESET_CYCLES = 6;

  // spacing offsets past the trim's reach, in trim steps. The early one is smaller because Q is placed
  // from a tap an eighth of a period ahead, which the model cannot move earlier.
  localparam real LATE_STEPS = 48.0;
  localparam real EARLY_STEPS = -36.0;

  // each search count resolves 1/64 of the target, and two counts are compared
  localparam real BAND_TOLERANCE = 2.0 / 64.0;

  // every band this far below the target at its fastest
  localparam real UNREACHABLE = 0.8;

  logic ref_in = 0;
  logic rst_n = 0, reg_write = 0;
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
  real spacing_saved;
  int ref_count = 0;
  int ndiv_write_count = -1000;
  int ck_i_edges = 0;
  int searches = 0;
  bit table_reported = 0;
  int last_state = RESET;
  real tracking_ps = -1.0;
  real search_vctrl = 0.0;

  // case bookkeeping
  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    case_notes = "";
    table_reported = 0;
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
    return int'(status[7:5]);
  endfunction

  function automatic string flags(logic [7:0] status);
    return $sformatf("state %0d locked %0d fail_band %0d fail_lock %0d fail_trim %0d n_err %0d",
                     status[7:5], status[0], status[1], status[2], status[3], status[4]);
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

  // quadbuf's spacing offset, as the model reads it from the parameter table
  task automatic set_spacing(real spacing_s);
    values["quadbuf_spacing_s"] = spacing_s;
    dut.analog.xquadbuf.known = 0;
  endtask

  // the register port is usable once the release has passed the two synchronising flip-flops
  task automatic power_on(real drift);
    rst_n = 0;
    dut.drift = drift;
    set_spacing(spacing_saved);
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
    check_divider(n, what);
  endtask

  // lock from reset at every N
  task automatic lock_every_n();
    real start_ps;
    for (int n = 12; n <= 18; n++) begin
      begin_case($sformatf("lock_n%0d", n));
      start_at(n, 1.0);
      start_ps = $realtime;
      expect_tracking("from reset", n, LOCK_CYCLES);
      if (tracking_ps > 0.0) $display("lock_time_us_n%0d = %.4f", n, (tracking_ps - start_ps) * 1e-6);
      check(searches >= 1, "no band search");
      end_case();
    end
  endtask

  // a spacing the trim cannot reach: the code ends at its stop with fail_trim set, and the loop stays locked
  task automatic trim_saturates(string name, real steps, int stop);
    logic [7:0] status;
    int waited;
    begin_case(name);
    start_at(12, 1.0);
    set_spacing(spacing_saved + steps * get("quadbuf_step_s"));
    wait_state(TRACKING, LOCK_CYCLES, waited);
    check(waited >= 0, "no tracking");
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    check(status[3] == 1'b1, $sformatf("fail_trim low with the spacing %.0f steps off, %s", steps, flags(status)));
    check(status[2:1] == 2'b00 && status[0] == 1'b1, $sformatf("lock lost or flagged, %s", flags(status)));
    check(dut.trim == 6'(stop), $sformatf("trim at %0d, not at %0d", dut.trim, stop));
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
      check(status[4] == 1'b1, $sformatf("n_err low after a write of %0d", value));
      check(state_of(status) == TRACKING && status[0] == 1'b1 && searches == searched,
            $sformatf("loop disturbed by a rejected write of %0d, %s", value, flags(status)));
      check(dut.p4 === 1'b0 && dut.s === 2'd2, $sformatf("p4 %b s %b after a write of %0d", dut.p4, dut.s, value));
      write_register(NDIV, 14);
      cycles(2);
      read_register(STATUS, status);
      check(status[4] == 1'b0, "n_err still set after a legal write");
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
    logic [5:0] held;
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
    held = dut.trim;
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
    check(dut.trim === held, $sformatf("trim %0d after waking, %0d held", dut.trim, held));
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

  initial begin
    spacing_saved = get("quadbuf_spacing_s");
    $display("corner %s", corner);

    lock_every_n();
    ndiv_rejected();
    low_power_waits();
    trim_saturates("trim_saturates_low", LATE_STEPS, 0);
    trim_saturates("trim_saturates_high", EARLY_STEPS, 63);
    slip("early", 1.10, 0);
    slip("late", 0.90, 0);
    slip("early_low_power", 1.10, 1);
    slip("late_low_power", 0.90, 1);
    relock_after_ndiv("ndiv_relock", 0);
    relock_after_ndiv("ndiv_relock_low_power", 1);
    band_unreachable();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
