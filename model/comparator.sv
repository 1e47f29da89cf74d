`timescale 1ps/1fs

module comparator (
  input  real  vp,
  input  real  vn,
  input  logic clk,
  input  logic chop,
  output logic q
);
  import kunqgen_params::*;

  real offset;
  bit known = 0;

  initial q = 0;

  // the latch takes its decision at clk rising and holds it through the low phase
  always @(posedge clk) begin
    real plus, minus;
    if (!known) begin
      offset = get("comparator_offset_v");
      known = 1;
    end
    assert (!$isunknown(chop)) else $fatal(1, "comparator: chop is unknown");
    plus = chop ? vn : vp;
    minus = chop ? vp : vn;
    q = (plus - minus - offset > 0.0) ^ chop;
  end

  always @(chop) assert (clk === 1'b0) else $fatal(1, "comparator: chop changed while clk was high");
endmodule
