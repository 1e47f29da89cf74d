`timescale 1ps/1fs

module logic_tb;
  import kunqgen_params::*;

  localparam real HALF_PS = 2000.0;
  localparam int CTRL = 0, NDIV = 1, STATUS = 4;
  localparam int RESET = 0, BIAS = 1, SEARCH = 2, LOCK = 3, CALIBRATION = 4, TRACKING = 5, LOW_POWER = 6;

  // 12 us covers bias, two searches and the lock time-out; a slip must show within 2 us
  localparam int LOCK_CYCLES = 3000;
  localparam int LOSS_CYCLES = 500;
  localparam int SETTLE_CYCLES = 300;

  // spacing offset past the trim's reach, in trim steps from the centre code
  localparam real SATURATING_STEPS = 48.0;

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
  int case_failures;
  string case_name, case_notes;
  real spacing_saved;

  // case bookkeeping
  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    case_notes = "";
  endtask

  task automatic check(bit condition, string what);
    if (!condition) begin
      case_failures++;
      failures++;
      case_notes = case_notes == "" ? what : {case_notes, "; ", what};
    end
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL (%s)", case_name, case_notes);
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

  task automatic power_on(real drift);
    rst_n = 0;
    dut.drift = drift;
    set_spacing(spacing_saved);
    cycles(4);
    @(negedge ref_in);
    rst_n = 1;
  endtask

  // start low holds the sequencer in reset while N is written, and its rising edge calibrates from scratch
  task automatic start_at(int n, real drift);
    power_on(drift);
    write_register(CTRL, 0);
    write_register(NDIV, n);
    write_register(CTRL, 1);
  endtask

  task automatic expect_tracking(string what, int limit);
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
  endtask

  // lock from reset at every N
  task automatic lock_every_n();
    logic [7:0] status;
    int waited;
    real start_ps;
    for (int n = 12; n <= 18; n++) begin
      begin_case($sformatf("lock_n%0d", n));
      start_at(n, 1.0);
      start_ps = $realtime;
      wait_state(TRACKING, LOCK_CYCLES, waited);
      if (waited >= 0) $display("lock_time_us_n%0d = %.4f", n, ($realtime - start_ps) * 1e-6);
      check(waited >= 0, "no tracking within 12 us");
      cycles(SETTLE_CYCLES);
      read_register(STATUS, status);
      check(status[0] == 1'b1, $sformatf("not locked, %s", flags(status)));
      check(status[3:1] == 3'b000, $sformatf("fail flag, %s", flags(status)));
      check(state_of(status) == TRACKING, $sformatf("left tracking, %s", flags(status)));
      end_case();
    end
  endtask

  task automatic trim_saturates();
    logic [7:0] status;
    int waited;
    begin_case("trim_saturates");
    power_on(1.0);
    set_spacing(SATURATING_STEPS * get("quadbuf_step_s"));
    wait_state(TRACKING, LOCK_CYCLES, waited);
    cycles(SETTLE_CYCLES);
    read_register(STATUS, status);
    check(status[3] == 1'b1, $sformatf("fail_trim low with the spacing %.0f steps off, %s", SATURATING_STEPS,
                                       flags(status)));
    check(dut.trim == 6'd0, $sformatf("trim at %0d, not at its low end", dut.trim));
    end_case();
  endtask

  task automatic ndiv_rejected();
    logic [7:0] status, ndiv;
    int previous;
    begin_case("ndiv_rejected");
    power_on(1.0);
    expect_tracking("from reset", LOCK_CYCLES);
    for (int k = 0; k < 2; k++) begin
      int value = k == 0 ? 19 : 11;
      read_register(STATUS, status);
      previous = state_of(status);
      write_register(NDIV, value);
      cycles(2);
      read_register(NDIV, ndiv);
      read_register(STATUS, status);
      check(ndiv[4:0] == 5'd18, $sformatf("ndiv reads %0d after a write of %0d", ndiv[4:0], value));
      check(status[4] == 1'b1, $sformatf("n_err low after a write of %0d", value));
      check(state_of(status) == previous, $sformatf("state %0d to %0d after a rejected write of %0d", previous,
                                                  state_of(status), value));
      write_register(NDIV, 18);
      cycles(2);
      read_register(STATUS, status);
      check(status[4] == 1'b0, "n_err still set after a legal write");
      expect_tracking($sformatf("after the rejected %0d", value), LOCK_CYCLES);
    end
    end_case();
  endtask

  // a drift that the held band cannot follow, with div early (ring fast) or late
  task automatic slip(string name, real drift, bit low_power);
    logic [7:0] status;
    int waited;
    begin_case(name);
    start_at(15, 1.0);
    expect_tracking("first lock", LOCK_CYCLES);
    if (low_power) begin
      write_register(CTRL, 3);
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no low-power mode");
    end
    dut.drift = drift;
    wait_loss(LOSS_CYCLES, waited);
    check(waited >= 0, $sformatf("lock held with drift %.2f", drift));
    if (waited >= 0) $display("loss_cycles_%s = %0d", name, waited);
    expect_tracking("relock", LOCK_CYCLES);
    if (low_power) begin
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no return to low-power mode");
    end
    end_case();
  endtask

  task automatic relock_after_ndiv(string name, bit low_power);
    logic [7:0] status;
    int waited;
    begin_case(name);
    start_at(18, 1.0);
    expect_tracking("first lock", LOCK_CYCLES);
    if (low_power) begin
      write_register(CTRL, 3);
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no low-power mode");
    end
    write_register(NDIV, 13);
    cycles(2);
    read_register(STATUS, status);
    check(state_of(status) <= SEARCH, $sformatf("no restart after the ndiv write, %s", flags(status)));
    check(dut.qen === 1'b1, "qen low after the ndiv write");
    expect_tracking("relock at N = 13", LOCK_CYCLES);
    check(dut.p4 === 1'b0 && dut.s === 2'd1, $sformatf("p4 %b s %b for N = 13", dut.p4, dut.s));
    if (low_power) begin
      wait_state(LOW_POWER, 100, waited);
      check(waited >= 0, "no return to low-power mode");
    end
    end_case();
  endtask

  // lp_req in calibration must wait for tracking, and qen must stay high until then
  task automatic low_power_waits();
    logic [7:0] status;
    int waited;
    bit left_early = 0, qen_dropped = 0;
    begin_case("low_power_waits");
    start_at(18, 1.0);
    wait_state(CALIBRATION, LOCK_CYCLES, waited);
    check(waited >= 0, "calibration never reached");
    write_register(CTRL, 3);
    for (int cycle = 0; cycle < LOCK_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (state_of(status) == TRACKING || state_of(status) == LOW_POWER) break;
      if (state_of(status) != CALIBRATION) left_early = 1;
      if (dut.qen !== 1'b1) qen_dropped = 1;
    end
    check(!left_early, "left calibration other than to tracking");
    check(!qen_dropped, "qen fell during calibration");
    wait_state(LOW_POWER, 200, waited);
    check(waited >= 0, "no low-power mode after tracking");
    cycles(20);
    read_register(STATUS, status);
    check(status[3:1] == 3'b000, $sformatf("fail flag, %s", flags(status)));
    check(dut.qen === 1'b0, "qen high in low-power mode");
    end_case();
  endtask

  // every band out of reach: the re-search fails and both flags rise
  task automatic band_unreachable();
    logic [7:0] status;
    int waited;
    begin_case("band_unreachable");
    power_on(0.3);
    for (int cycle = 0; cycle < 2 * LOCK_CYCLES; cycle++) begin
      @(posedge ref_in);
      read_register(STATUS, status);
      if (status[2]) break;
    end
    check(status[1] == 1'b1, $sformatf("fail_band low, %s", flags(status)));
    check(status[2] == 1'b1, $sformatf("fail_lock low, %s", flags(status)));
    check(status[0] == 1'b0, "locked with every band out of reach");
    end_case();
  endtask

  initial begin
    spacing_saved = get("quadbuf_spacing_s");
    $display("corner = %s", corner);

    lock_every_n();
    ndiv_rejected();
    low_power_waits();
    trim_saturates();
    slip("early", 1.10, 0);
    slip("late", 0.90, 0);
    slip("early_low_power", 1.10, 1);
    slip("late_low_power", 0.90, 1);
    relock_after_ndiv("ndiv_relock", 0);
    relock_after_ndiv("ndiv_relock_low_power", 1);
    band_unreachable();

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
