`timescale 1ps/1fs

module refbuf (
  input  logic ref_in,
  output logic ref_clk
);
  import kunqgen_params::*;

  real delay_ps;

  initial begin
    ref_clk = 0;
    delay_ps = get("refbuf_delay_s") * 1e12;
  end

  always @(posedge ref_in) ref_clk <= #(delay_ps) 1'b1;
  always @(negedge ref_in) ref_clk <= #(delay_ps) 1'b0;
endmodule
