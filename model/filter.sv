`timescale 1ps/1fs

module filter (
  input  real  current,
  input  real  hold_v,
  input  real  hold_g,
  input  logic ring_tap,
  input  logic ref_clock,
  output real  vctrl
);
  import kunqgen_params::*;

  real r, c1, c2;
  real vzero, vnode;
  real i_in, g_in, vh_in;
  real last_s;

  initial begin
    r = get("filter_r_ohm");
    c1 = get("filter_c1_f");
    c2 = get("filter_c2_f");
    vzero = 0.0;
    vnode = 0.0;
    vctrl = 0.0;
    i_in = 0.0;
    g_in = 0.0;
    vh_in = 0.0;
    last_s = 0.0;
  end

  // exact solution over an interval of constant current and hold conductance
  function automatic void advance(real until_s);
    real dt = until_s - last_s;
    last_s = until_s;
    if (dt <= 0.0) return;
    if (g_in == 0.0) begin
      real charge = c1 * vzero + c2 * vnode + i_in * dt;
      real tau = r * c1 * c2 / (c1 + c2);
      real final_drop = i_in * r * c1 / (c1 + c2);
      real drop = final_drop + (vnode - vzero - final_drop) * $exp(-dt / tau);
      vnode = (charge + c1 * drop) / (c1 + c2);
      vzero = vnode - drop;
    end else begin
      // two real poles of the node, the zero resistor and the hold source
      real a11 = -(g_in + 1.0 / r) / c2, a12 = 1.0 / (r * c2);
      real a21 = 1.0 / (r * c1), a22 = -1.0 / (r * c1);
      real trace = a11 + a22, det = a11 * a22 - a12 * a21;
      real root = $sqrt(trace * trace / 4.0 - det);
      real l1 = trace / 2.0 + root, l2 = trace / 2.0 - root;
      real e1 = $exp(l1 * dt), e2 = $exp(l2 * dt);
      real steady = vh_in + i_in / g_in;
      real x1 = vnode - steady, x2 = vzero - steady;
      real m11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
      real m12 = (e1 - e2) * a12 / (l1 - l2);
      real m21 = (e1 - e2) * a21 / (l1 - l2);
      real m22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);
      vnode = steady + m11 * x1 + m12 * x2;
      vzero = steady + m21 * x1 + m22 * x2;
    end
  endfunction

  always @(current or hold_v or hold_g) begin
    advance(now_s());
    i_in = current;
    g_in = hold_g;
    vh_in = hold_v;
    vctrl = vnode;
  end

  always @(ring_tap or ref_clock) begin
    advance(now_s());
    vctrl = vnode;
  end

  function automatic void preset(real level);
    advance(now_s());
    vnode = level;
    vzero = level;
    vctrl = level;
  endfunction
endmodule
