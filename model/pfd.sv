`timescale 1ps/1fs

module pfd #(
  parameter bit LOCK_WINDOW = 1
) (
  input  logic ref_clk,
  input  logic div,
  input  logic en,
  output logic up,
  output logic upb,
  output logic dn,
  output logic dnb,
  output logic lockwin
);
  import kunqgen_params::*;

  real delay_ps, reset_ps;

  initial begin
    up = 0;
    dn = 0;
    delay_ps = get("pfd_delay_s") * 1e12;
    reset_ps = get("pfd_reset_s") * 1e12;
  end

  assign upb = ~up;
  assign dnb = ~dn;

  always @(posedge ref_clk) begin
    #(delay_ps);
    if (en) up = 1;
  end

  always @(posedge div) begin
    #(delay_ps);
    if (en) dn = 1;
  end

  // both set: the reset pulse clears both after pfd_reset_s
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(reset_ps);
      up = 0;
      dn = 0;
    end
  end

  always @(negedge en) begin
    up = 0;
    dn = 0;
  end

  // lock window samples
  // The window is read at the first sample, because a harness in a step mode never clocks the chip's
  // detector, and it is left out with LOCK_WINDOW low, so that neither needs pfd_lockwin_s. Where it is
  // sampled, a missing value stops the model as any other does.
  if (LOCK_WINDOW) begin : window
    bit known = 0;
    real window_ps;
    logic up_late = 0, dn_late = 0;

    function automatic real delay();
      if (!known) begin
        window_ps = get("pfd_lockwin_s") * 1e12;
        known = 1;
      end
      return window_ps;
    endfunction

    assign lockwin = up_late | dn_late;

    always @(posedge ref_clk) begin
      #(delay());
      up_late = up;
    end

    always @(posedge div) begin
      #(delay());
      dn_late = dn;
    end
  end else begin : no_window
    assign lockwin = 0;
  end

  always @(en) assert (!$isunknown(en)) else $fatal(1, "pfd: en is unknown");
endmodule
