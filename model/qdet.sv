`timescale 1ps/1fs

module qdet (
  input  logic ck_i,
  input  logic ck_q,
  input  logic ck_ib,
  input  logic ck_qb,
  input  logic en,
  input  logic qsel0,
  input  logic qsel1,
  output real  vp,
  output real  vn
);
  import kunqgen_params::*;

  localparam real COMMON = 0.2;

  bit known = 0;
  real gain, offset, tau1, tau2;

  // last rising edges and the four intervals a (I to Q), b (Q to Ib), c (Ib to Qb), d (Qb to I)
  real i_ps, q_ps, ib_ps, qb_ps;
  real a_ps, b_ps, c_ps, d_ps;
  bit [3:0] fresh = 0;

  real target = 0.0, first = 0.0, second = 0.0;
  real last_s = 0.0;

  initial begin
    vp = COMMON;
    vn = COMMON;
  end

  function automatic void read();
    gain = get("qdet_gain_v_per_s");
    offset = get("qdet_offset_v");
    tau1 = get("qdet_tau1_s");
    tau2 = get("qdet_tau2_s");
    // equal poles would divide by zero below
    if (magnitude(tau1 - tau2) < 1e-6 * tau1) tau2 = tau1 * (1.0 + 1e-6);
    known = 1;
  endfunction

  // two poles, exact over an interval of constant target
  function automatic void advance();
    real now = now_s();
    real dt = now - last_s;
    real start = first - target;
    real transfer = start * tau1 / (tau1 - tau2);
    last_s = now;
    if (dt <= 0.0) return;
    first = target + start * $exp(-dt / tau1);
    second = target + transfer * $exp(-dt / tau1) + (second - target - transfer) * $exp(-dt / tau2);
    vp = COMMON + second / 2.0;
    vn = COMMON - second / 2.0;
  endfunction

  // interval sums of the p side less the n side at each pairing
  function automatic real pairing_ps();
    case ({qsel1, qsel0})
      2'd0: return (a_ps + c_ps) - (b_ps + d_ps);
      2'd1: return (a_ps + b_ps) - (c_ps + d_ps);
      2'd2: return (b_ps + c_ps) - (d_ps + a_ps);
      default: return 0.0;
    endcase
  endfunction

  // At qsel 3 both sides take the same two latches, so their mismatch cancels with the signal.
  function automatic real level();
    if (en !== 1'b1 || fresh != 4'b1111) return 0.0;
    if ({qsel1, qsel0} == 2'd3) return 0.0;
    return gain * pairing_ps() * 1e-12 + offset;
  endfunction

  function automatic void update();
    // parameters are read at the first whole set of intervals, so that a bench that never clocks the detector
    // needs none
    if (!known) begin
      if (en !== 1'b1 || fresh != 4'b1111) return;
      read();
    end
    advance();
    target = level();
  endfunction

  always @(posedge ck_i) begin
    d_ps = $realtime - qb_ps;
    i_ps = $realtime;
    if (en === 1'b1 && fresh[3]) fresh[0] <= 1'b1;
    update();
  end

  always @(posedge ck_q) begin
    a_ps = $realtime - i_ps;
    q_ps = $realtime;
    if (en === 1'b1) fresh[1] <= 1'b1;
    update();
  end

  always @(posedge ck_ib) begin
    b_ps = $realtime - q_ps;
    ib_ps = $realtime;
    if (en === 1'b1 && fresh[1]) fresh[2] <= 1'b1;
    update();
  end

  always @(posedge ck_qb) begin
    c_ps = $realtime - ib_ps;
    qb_ps = $realtime;
    if (en === 1'b1 && fresh[2]) fresh[3] <= 1'b1;
    update();
  end

  // the latches are cleared while en is low, and each interval counts again from its first whole span
  always @(en) begin
    assert (!$isunknown(en)) else $fatal(1, "qdet: en is unknown");
    if (en !== 1'b1) fresh <= 4'b0000;
    update();
  end

  always @(qsel0 or qsel1) begin
    assert (!$isunknown({qsel1, qsel0})) else $fatal(1, "qdet: qsel is unknown");
    update();
  end
endmodule
