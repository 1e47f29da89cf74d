`timescale 1ps/1fs

module model_tb;
  import kunqgen_params::*;

  localparam real REF_PS = 4000.0;
  localparam real FIRST_REF_PS = 2000.0;
  localparam real RELEASE_PS = 10000.0;
  // in the step modes the detector sees its first ref edge at this cycle
  localparam int STEP_CYCLE = 5;

  string mode = "reset";
  int n = 18;
  int band = 11;
  real preset_v = 0.3;
  real phase_ps = 0.0;
  real stop_us = 10.0;
  real drift = 1.0;
  real drift_us = 0.0;
  string edges_path, trace_path;
  int edges_file = 0, trace_file = 0;
  bit reset_mode;

  logic clock = 0;
  logic top_ref, loop_ref;

  // chip with its logic
  logic rst_n = 0, reg_write = 0;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic ck_i, ck_q, ck_ib, ck_qb, locked;
  real vctrl;

  kunqgen_top dut (.ref_in(top_ref), .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                   .ck_i, .ck_q, .ck_ib, .ck_qb, .locked, .vctrl);

  // the loop alone, for the step modes
  logic loop_ring_en = 0, loop_pfd_en = 0, loop_p4;
  logic [1:0] loop_s;
  logic [3:0] loop_band;
  logic loop_i, loop_q, loop_ib, loop_qb, loop_div, loop_lockwin, loop_qerr, loop_ref_out;
  real loop_drift = 1.0, loop_vctrl;

  kunqgen_model #(.QUADRATURE(0)) loop (
    .ref_in(loop_ref), .bias_en(1'b1), .ring_en(loop_ring_en), .pfd_en(loop_pfd_en), .vhold_en(1'b0),
    .rst(1'b0), .band0(loop_band[0]), .band1(loop_band[1]), .band2(loop_band[2]), .band3(loop_band[3]),
    .p4(loop_p4), .s0(loop_s[0]), .s1(loop_s[1]),
    .trim_iq_u1(1'b1), .trim_iq_u2(1'b1), .trim_iq_u3(1'b1), .trim_iq_u4(1'b1), .trim_iq_u5(1'b0), .trim_iq_u6(1'b0), .trim_iq_u7(1'b0),
    .trim_iq_b0(1'b0), .trim_iq_b1(1'b0), .trim_iq_b2(1'b0), .trim_iq_b3(1'b0),
    .trim_i_u1(1'b1), .trim_i_u2(1'b1), .trim_i_u3(1'b1), .trim_i_u4(1'b1), .trim_i_u5(1'b0), .trim_i_u6(1'b0), .trim_i_u7(1'b0),
    .trim_i_b0(1'b0), .trim_i_b1(1'b0), .trim_i_b2(1'b0), .trim_i_b3(1'b0),
    .trim_q_u1(1'b1), .trim_q_u2(1'b1), .trim_q_u3(1'b1), .trim_q_u4(1'b1), .trim_q_u5(1'b0), .trim_q_u6(1'b0), .trim_q_u7(1'b0),
    .trim_q_b0(1'b0), .trim_q_b1(1'b0), .trim_q_b2(1'b0), .trim_q_b3(1'b0),
    .qen(1'b0), .qsel0(1'b1), .qsel1(1'b1), .chop(1'b0),
    .os_pb0(1'b1), .os_pb1(1'b1), .os_pb2(1'b1), .os_pb3(1'b1), .os_pb4(1'b1), .os_pb5(1'b1), .os_pb6(1'b1),
    .os_nb0(1'b1), .os_nb1(1'b1), .os_nb2(1'b1), .os_nb3(1'b1), .os_nb4(1'b1), .os_nb5(1'b1), .os_nb6(1'b1),
    .drift(loop_drift),
    .ck_i(loop_i), .ck_q(loop_q), .ck_ib(loop_ib), .ck_qb(loop_qb), .div(loop_div), .lockwin(loop_lockwin),
    .qerr(loop_qerr), .ref_clk(loop_ref_out), .vctrl(loop_vctrl));

  assign top_ref = reset_mode & clock;
  assign loop_ref = !reset_mode & clock;
  assign loop_band = 4'(band);
  assign loop_p4 = n >= 16;
  assign loop_s = 2'(n - 4 * (3 + int'(loop_p4)));

  // reference
  initial begin
    #(FIRST_REF_PS);
    forever begin
      clock = 1;
      #(REF_PS / 2.0);
      clock = 0;
      #(REF_PS / 2.0);
    end
  end

  // plusargs
  initial begin
    load();
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("vctrl=%f", preset_v));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("drift=%f", drift));
    void'($value$plusargs("drift_us=%f", drift_us));
    if (mode != "reset" && mode != "phase_step" && mode != "freq_step")
      $fatal(1, "model_tb: unknown mode %s", mode);
    if (n < 12 || n > 18) $fatal(1, "model_tb: n %0d outside 12..18", n);
    if (band < 0 || band > 15) $fatal(1, "model_tb: band %0d outside 0..15", band);
    reset_mode = mode == "reset";
    if ($value$plusargs("edges=%s", edges_path)) begin
      edges_file = $fopen(edges_path, "w");
      if (edges_file == 0) $fatal(1, "model_tb: cannot write %s", edges_path);
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
    end
  end

  function automatic real now_us();
    return now_s() * 1e6;
  endfunction

  function automatic logic [2:0] state();
    return dut.logic_block.reg_rdata[6:4];
  endfunction

  // edges at the detector and one trace line a reference cycle
  logic ref_seen, div_seen;
  real vctrl_seen;
  assign ref_seen = reset_mode ? dut.ref_clk : loop_ref_out;
  assign div_seen = reset_mode ? dut.div : loop_div;
  assign vctrl_seen = reset_mode ? vctrl : loop_vctrl;

  always @(posedge ref_seen) begin
    if (edges_file != 0) $fdisplay(edges_file, "ref %.15e", now_s());
    if (trace_file != 0) begin
      if (reset_mode)
        $fdisplay(trace_file, "%.15e %0d %.6f %0d %0d %0d", now_s(), state(), vctrl_seen,
                  dut.band, $signed(dut.logic_block.trim_iq), locked);
      else
        $fdisplay(trace_file, "%.15e -1 %.6f %0d 0 0", now_s(), vctrl_seen, band);
    end
  end

  always @(posedge div_seen) if (edges_file != 0) $fdisplay(edges_file, "div %.15e", now_s());

  task automatic finish();
    if (edges_file != 0) $fclose(edges_file);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  endtask

  // drift of the held band
  initial if (drift_us > 0.0) begin
    #(drift_us * 1e6);
    dut.drift = drift;
    loop_drift = drift;
  end

  // reset mode
  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clock);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(negedge clock);
    reg_write = 0;
    reg_addr = 3'd4;
  endtask

  real release_us, lock_us = -1.0;
  real vctrl_search = -1.0, vctrl_lock = -1.0;
  logic [2:0] last_state = 0;

  initial begin
    #1;
    if (reset_mode) begin
      #(RELEASE_PS - 1);
      rst_n = 1;
      release_us = now_us();
      if (n != 18) begin
        repeat (2) @(negedge clock);
        write(3'd0, 8'h00);
        write(3'd1, 8'(n));
        write(3'd0, 8'h01);
      end
    end
  end

  always @(posedge clock) if (reset_mode && rst_n) begin
    logic [2:0] now_state;
    now_state = state();
    if (last_state == 3'd2 && now_state != 3'd2) vctrl_search = vctrl;
    if (last_state == 3'd3 && now_state == 3'd4) vctrl_lock = vctrl;
    last_state = now_state;
    if (now_state == 3'd5) begin
      lock_us = now_us() - release_us;
      report();
      finish();
    end
  end

  task automatic report();
    logic [7:0] status;
    real low, high;
    status = dut.logic_block.reg_rdata;
    low = get("ring_window_low_v");
    high = get("ring_window_high_v");
    if (reg_addr != 3'd4) $fatal(1, "model_tb: status not addressed at the end");
    $display("lock_time_us = %.4f", lock_us);
    $display("band = %0d", dut.band);
    $display("vctrl_search_v = %.5f", vctrl_search);
    $display("vctrl_lock_v = %.5f", vctrl_lock);
    $display("in_window = %0d", vctrl_lock >= low && vctrl_lock <= high);
    $display("fail_band = %0d", status[1]);
    $display("fail_lock = %0d", status[2]);
    $display("fail_trim = %0d", status[3]);
    $display("trim_iq = %0d", $signed(dut.logic_block.trim_iq));
    $display("trim_i = %0d", $signed(dut.logic_block.trim_i));
    $display("trim_q = %0d", $signed(dut.logic_block.trim_q));
    $display("offset_code = %0d", $signed(dut.logic_block.offset_code));
  endtask

  // step modes: loop closed from a preset, first div edge phase_ps after the first ref edge
  real first_ref_ps, enable_ps;

  initial if (!reset_mode) begin
    #1;
    loop.xfilter.preset(preset_v);
    first_ref_ps = FIRST_REF_PS + STEP_CYCLE * REF_PS + get("refbuf_delay_s") * 1e12;
    enable_ps = first_ref_ps + phase_ps - get("ring_start_s") * 1e12 - (n - 1) * 1e12 / ring_hz(band, preset_v)
                - get("divider_delay_s") * 1e12;
    if (enable_ps < 2.0) $fatal(1, "model_tb: phase_ps %.1f is too early", phase_ps);
    fork
      begin
        #(first_ref_ps - REF_PS / 2.0 - $realtime);
        loop_pfd_en = 1;
      end
      begin
        #(enable_ps - $realtime);
        loop_ring_en = 1;
      end
    join
  end

  // end of run
  initial begin
    #1;
    #(stop_us * 1e6 - 1);
    if (reset_mode) report();
    else $display("vctrl_end_v = %.5f", loop_vctrl);
    finish();
  end
endmodule
