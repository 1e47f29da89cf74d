`timescale 1ps/1fs

module quadbuf (
  input  logic       p0, p1, p2, p3, p4, p5, p6, p7,
  input  logic [5:0] trim,
  input  logic       qen,
  output logic       ck_i,
  output logic       ck_q,
  output logic       ck_ib,
  output logic       ck_qb,
  output logic       ck_div
);
  import kunqgen_params::*;

  bit known = 0;
  real spacing_s, step_s, skew_s;
  real last_i_ps = 0.0, period_ps = 0.0;

  initial begin
    ck_i = 0;
    ck_ib = 1;
    ck_q = 0;
    ck_qb = 0;
  end

  assign ck_div = ck_i;

  // the I pair follows p0 and p4
  always @(posedge p0) begin
    if (last_i_ps > 0.0) period_ps = $realtime - last_i_ps;
    last_i_ps = $realtime;
    ck_i = 1;
    ck_ib = 0;
  end

  always @(posedge p4) begin
    ck_ib = 1;
    ck_i = 0;
  end

  // spacing errors of I to Q and of Ib to Qb
  function automatic real error_ps(bit i_pair);
    int code;
    if (!known) begin
      spacing_s = get("quadbuf_spacing_s");
      step_s = get("quadbuf_step_s");
      skew_s = get("quadbuf_pair_skew_s");
      known = 1;
    end
    assert (!$isunknown(trim)) else $fatal(1, "quadbuf: trim is unknown");
    code = int'(trim);
    return (spacing_s + step_s * (code - 32) + (i_pair ? skew_s : -skew_s)) * 1e12;
  endfunction

  // Q and Qb are placed from p1 and p5, an eighth of a period ahead, so that a negative error still
  // gives a forward delay.
  function automatic real q_delay_ps(bit i_pair);
    real error = error_ps(i_pair);
    real delay_ps = period_ps / 8.0 + error;
    assert (delay_ps >= 0.0)
      else $fatal(1, "quadbuf: spacing error %.3f ps exceeds an eighth of the period", error);
    return delay_ps;
  endfunction

  always @(posedge p1 or posedge p5) begin
    real delay_ps;
    if (qen !== 1'b1 || period_ps == 0.0) begin
      ck_q <= 1'b0;
      ck_qb <= 1'b0;
    end else if (p1) begin
      delay_ps = q_delay_ps(1);
      ck_q <= #(delay_ps) 1'b1;
      ck_qb <= #(delay_ps) 1'b0;
    end else begin
      delay_ps = q_delay_ps(0);
      ck_qb <= #(delay_ps) 1'b1;
      ck_q <= #(delay_ps) 1'b0;
    end
  end

  always @(qen) assert (!$isunknown(qen)) else $fatal(1, "quadbuf: qen is unknown");
  always @(trim) assert (int'(trim) >= 0 && int'(trim) <= 63 && !$isunknown(trim))
    else $fatal(1, "quadbuf: trim %0d outside 0..63", trim);
endmodule
