`timescale 1ps / 1ps

module reset_tb;

  localparam int RefPeriod = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       div = 1'b0;
  logic       lockwin = 1'b0;
  logic       qerr;
  logic       bias_en, ring_en, pfd_en, vhold_en, div_rst, qen, chop, p4, locked;
  logic [3:0] band;
  logic [1:0] s;
  logic [7:1] trim_iq_u, trim_i_u, trim_q_u;
  logic [3:0] trim_iq_b, trim_i_b, trim_q_b;
  logic [1:0] qsel;
  logic [6:0] os_pb, os_nb;

  kunqgen_logic dut (.*);

  always #(RefPeriod / 2) clk = ~clk;

  // analog stand-in: a ring 4 % per band, divided by N, phase-locked to ref once the detector runs
  real ring_hz_band0 = 3.3e9;
  real spacing_ps = -5.0;
  real step_ps = 1.0;

  function automatic int divide_ratio();
    return 4 * (3 + int'(p4)) + int'(s);
  endfunction

  function automatic real div_period_ps();
    real ring_hz;
    ring_hz = ring_hz_band0 * (1.0 + 0.04 * real'(band));
    return 1.0e12 * real'(divide_ratio()) / ring_hz;
  endfunction

  initial begin
    forever begin
      if (!ring_en || div_rst) begin
        div = 1'b0;
        @(posedge clk);
      end else if (pfd_en) begin
        @(posedge clk);
        div = 1'b1;
        @(negedge clk);
        div = 1'b0;
      end else begin
        #(div_period_ps() / 2.0) div = 1'b1;
        #(div_period_ps() / 2.0) div = 1'b0;
      end
    end
  end

  // qerr high asks for a lower trim code, or at qsel 3 for a higher offset code
  function automatic int code_of(input logic [7:1] units, input logic [3:0] binary);
    int count = 0;
    for (int k = 1; k <= 7; k++) count += int'(units[k]);
    return 16 * count + int'(binary) - 64;
  endfunction

  assign qerr = qsel == 2'd3 ? (int'(7'(~os_pb)) - int'(7'(~os_nb)) < 3)
              : (spacing_ps + step_ps * real'(code_of(trim_i_u, trim_i_b))) > 0.0;

  // checks
  int unknown_outputs = 0;
  int states_reset = 0;
  bit reached [0:6];
  string names [0:6] = '{"reset", "bias", "band search", "lock", "calibration", "tracking", "low power"};

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic count_unknown();
    int count;
    count = unknown_bits({bias_en, ring_en, pfd_en, vhold_en, div_rst, qen, chop, band, p4, s, locked}, 15)
          + unknown_bits({trim_iq_u, trim_iq_b, trim_i_u, trim_i_b, trim_q_u, trim_q_b, qsel, os_pb, os_nb}, 49);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      count += unknown_bits(64'(reg_rdata), 8);
    end
    reg_addr = 3'd4;
    unknown_outputs += count;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    reg_addr  = 3'd4;
  endtask

  task automatic wait_state(input int code, input int limit_cycles);
    reg_addr = 3'd4;
    for (int cycle = 0; cycle < limit_cycles; cycle++) begin
      @(posedge clk);
      #1;
      if (reg_rdata[6:4] === 3'(code)) return;
    end
  endtask

  task automatic release_reset();
    #(RefPeriod * 3 + 700);
    rst_n = 1'b1;
  endtask

  task automatic reset_in(input int code);
    #1;
    if (reg_rdata[6:4] !== 3'(code)) begin
      $display("state %0d (%s) not reached", code, names[code]);
      return;
    end
    #(RefPeriod / 3);
    rst_n = 1'b0;
    #(RefPeriod * 2);
    rst_n = 1'b1;
    #(RefPeriod / 5);
    count_unknown();
    repeat (4) @(posedge clk);
    #1;
    count_unknown();
    reached[code] = 1'b1;
    states_reset++;
  endtask

  initial begin
    release_reset();
    repeat (4) @(posedge clk);

    // reset, held by start low
    write_register(3'd0, 8'h00);
    repeat (4) @(posedge clk);
    reset_in(0);

    // bias
    write_register(3'd0, 8'h01);
    wait_state(1, 20);
    reset_in(1);

    // band search, lock, calibration and tracking in order, each from a fresh reset
    for (int code = 2; code <= 5; code++) begin
      wait_state(code, 5000);
      reset_in(code);
    end

    // low power
    wait_state(5, 10000);
    write_register(3'd0, 8'h03);
    wait_state(6, 20);
    repeat (4) @(posedge clk);
    reset_in(6);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("states_reset = %0d", states_reset);
    for (int code = 0; code <= 6; code++)
      if (!reached[code]) $display("not reached: %s", names[code]);
    if (states_reset != 7 || unknown_outputs != 0) $fatal(1, "reset test failed");
    $finish;
  end

  initial begin
    #(RefPeriod * 200000);
    $fatal(1, "reset test timed out");
  end

endmodule
