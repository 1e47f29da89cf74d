`timescale 1ps/1fs

module comparator (
  input  real        vp,
  input  real        vn,
  input  logic       clk,
  input  logic       chop,
  input  logic [6:0] os_pb,
  input  logic [6:0] os_nb,
  output logic       q
);
  import kunqgen_params::*;

  // bench hook, added to the measured offset
  real extra_offset_v = 0.0;

  bit known = 0;
  real offset, step;

  initial q = 0;

  // sign-magnitude offset code from the active-low lines
  function automatic int code();
    logic [6:0] positive = ~os_pb;
    logic [6:0] negative = ~os_nb;
    assert (!$isunknown({os_pb, os_nb})) else $fatal(1, "comparator: offset lines are unknown");
    assert (positive == 0 || negative == 0)
      else $fatal(1, "comparator: both signs of the offset code are on (%b, %b)", os_pb, os_nb);
    return int'(positive) - int'(negative);
  endfunction

  // The inputs are swapped ahead of the latch and the offset and its trim sit behind the swap, so both change
  // sign with chop; the output swap then undoes the input swap.
  always @(posedge clk) begin
    real latch_v;
    if (!known) begin
      offset = get("comparator_offset_v");
      step = get("comparator_step_v");
      known = 1;
    end
    assert (!$isunknown(chop)) else $fatal(1, "comparator: chop is unknown");
    latch_v = (chop ? vn - vp : vp - vn) + offset + extra_offset_v - code() * step;
    q <= (latch_v > 0.0) ^ chop;
  end

  always @(chop) assert (clk === 1'b0) else $fatal(1, "comparator: chop changed while clk was high");
endmodule
