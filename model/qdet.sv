`timescale 1ps/1fs

module qdet (
  input  logic ck_i,
  input  logic ck_q,
  input  logic ck_ib,
  input  logic ck_qb,
  input  logic en,
  output real  vp,
  output real  vn
);
  import kunqgen_params::*;

  localparam real COMMON = 0.2;

  bit known = 0;
  real gain, offset, tau1, tau2;
  real i_ps = 0.0, ib_ps = 0.0, period_ps = 0.0;
  real error_iq = 0.0, error_ibqb = 0.0;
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
    target = offset;
    first = offset;
    second = offset;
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

  function automatic void update();
    if (!known) read();
    advance();
    target = en ? gain * (error_iq + error_ibqb) * 1e-12 + offset : offset;
  endfunction

  always @(posedge ck_i) begin
    if (i_ps > 0.0) period_ps = $realtime - i_ps;
    i_ps = $realtime;
  end

  always @(posedge ck_ib) ib_ps = $realtime;

  always @(posedge ck_q) if (en === 1'b1 && period_ps > 0.0) begin
    error_iq = $realtime - i_ps - period_ps / 4.0;
    update();
  end

  always @(posedge ck_qb) if (en === 1'b1 && period_ps > 0.0) begin
    error_ibqb = $realtime - ib_ps - period_ps / 4.0;
    update();
  end

  always @(en) if (known) update();

  function automatic real difference();
    if (known) advance();
    return vp - vn;
  endfunction
endmodule
