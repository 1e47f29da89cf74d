`timescale 1ps/1fs

module quadbuf (
  input  logic       p0, p1, p2, p3, p4, p5, p6, p7,
  input  logic [7:1] trim_iq_u,
  input  logic [3:0] trim_iq_b,
  input  logic [7:1] trim_i_u,
  input  logic [3:0] trim_i_b,
  input  logic [7:1] trim_q_u,
  input  logic [3:0] trim_q_b,
  input  logic       qen,
  output logic       ck_i,
  output logic       ck_q,
  output logic       ck_ib,
  output logic       ck_qb,
  output logic       ck_div
);
  import kunqgen_params::*;

  // bench hooks, added to the measured skews
  real extra_iq_skew_s = 0.0;
  real extra_i_pair_skew_s = 0.0;
  real extra_q_pair_skew_s = 0.0;

  bit known = 0;
  real iq_skew_s, i_pair_skew_s, q_pair_skew_s;
  real step_iq_s, step_i_s, step_q_s;
  real last_i_ps = 0.0, period_ps = 0.0;

  initial begin
    ck_i = 0;
    ck_ib = 1;
    ck_q = 1;
    ck_qb = 1;
  end

  assign ck_div = ck_i;

  function automatic void read();
    iq_skew_s = get("quadbuf_iq_skew_s");
    i_pair_skew_s = get("quadbuf_i_pair_skew_s");
    q_pair_skew_s = get("quadbuf_q_pair_skew_s");
    step_iq_s = get("quadbuf_step_iq_s");
    step_i_s = get("quadbuf_step_i_s");
    step_q_s = get("quadbuf_step_q_s");
    known = 1;
  endfunction

  // two's-complement code of a bank: 16 steps a thermometer unit plus the binary lines, less 64
  function automatic int code(string name, logic [7:1] units, logic [3:0] binary);
    int count = 0;
    assert (!$isunknown(units) && !$isunknown(binary)) else $fatal(1, "quadbuf: %s lines are unknown", name);
    for (int unit = 1; unit <= 7; unit++) begin
      assert (unit == 1 || !units[unit] || units[unit - 1])
        else $fatal(1, "quadbuf: %s units %b are not a thermometer", name, units);
      count += int'(units[unit]);
    end
    return 16 * count + int'(binary) - 64;
  endfunction

  // Delays of Q, Ib and Qb against a quarter, a half and three quarters of a period after I. The three skews
  // fix them at code 0, and each code then delays its own edges.
  function automatic void errors(output real q_s, output real ib_s, output real qb_s);
    real iq = iq_skew_s + extra_iq_skew_s;
    real i_pair = i_pair_skew_s + extra_i_pair_skew_s;
    real q_pair = q_pair_skew_s + extra_q_pair_skew_s;
    real iq_delay = step_iq_s * code("trim_iq", trim_iq_u, trim_iq_b);
    ib_s = i_pair + step_i_s * code("trim_i", trim_i_u, trim_i_b);
    q_s = iq + (i_pair - q_pair) / 2.0 + iq_delay;
    qb_s = iq + (i_pair + q_pair) / 2.0 + iq_delay + step_q_s * code("trim_q", trim_q_u, trim_q_b);
  endfunction

  // each output is placed from the tap a quarter period ahead of it, so that an early edge is still a delay
  function automatic real delay_ps(string name, real error_s);
    real delay = period_ps / 4.0 + error_s * 1e12;
    assert (delay > 0.0 && delay < period_ps / 2.0)
      else $fatal(1, "quadbuf: %s is %.3f ps off, beyond a quarter period", name, error_s * 1e12);
    return delay;
  endfunction

  // I follows p0
  always @(posedge p0) begin
    if (last_i_ps > 0.0) period_ps = $realtime - last_i_ps;
    last_i_ps = $realtime;
    ck_i <= 1'b1;
    ck_ib <= 1'b0;
  end

  // Loop-only runs carry no quadrature parameters, so the I pair follows its taps until qen first rises.
  bit ib_placed = 0;

  always @(posedge p2) begin
    real q_s, ib_s, qb_s;
    if (!known && qen === 1'b1) read();
    ib_placed <= known && period_ps > 0.0;
    if (known && period_ps > 0.0) begin
      errors(q_s, ib_s, qb_s);
      ck_ib <= #(delay_ps("Ib", ib_s)) 1'b1;
      ck_i <= #(delay_ps("Ib", ib_s)) 1'b0;
    end
  end

  always @(posedge p4) if (!ib_placed) begin
    ck_ib <= 1'b1;
    ck_i <= 1'b0;
  end

  // Q and Qb stay high while qen is low, as their chains are held
  always @(posedge p0 or posedge p4) begin
    real q_s, ib_s, qb_s;
    if (qen !== 1'b1 || period_ps == 0.0) begin
      ck_q <= 1'b1;
      ck_qb <= 1'b1;
    end else begin
      if (!known) read();
      errors(q_s, ib_s, qb_s);
      if (p0) begin
        ck_q <= #(delay_ps("Q", q_s)) 1'b1;
        ck_qb <= #(delay_ps("Q", q_s)) 1'b0;
      end else begin
        ck_qb <= #(delay_ps("Qb", qb_s)) 1'b1;
        ck_q <= #(delay_ps("Qb", qb_s)) 1'b0;
      end
    end
  end

  always @(qen) assert (!$isunknown(qen)) else $fatal(1, "quadbuf: qen is unknown");
endmodule
