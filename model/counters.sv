`timescale 1ps/1fs

module counters (
  input  logic       clk,
  input  logic       p4,
  input  logic [1:0] s,
  input  logic       rst,
  output logic       mc,
  output logic       div
);
  import kunqgen_params::*;

  real delay_ps = -1.0;
  int count = 0;
  int program_count, swallow;

  initial div = 0;

  assign program_count = 3 + int'(p4);
  assign swallow = int'(s);
  // the first S prescaler cycles of a div period divide by 5
  assign mc = !(count < swallow);

  always @(posedge rst) begin
    count = 0;
    div <= 1'b0;
  end

  always @(posedge clk) if (!rst) begin
    if (delay_ps < 0.0) delay_ps = get("divider_delay_s") * 1e12;
    assert (!$isunknown({p4, s}) && program_count * 4 + swallow <= 18)
      else $fatal(1, "counters: illegal N from p4 %b and s %b", p4, s);
    if (count == program_count - 1) begin
      count = 0;
      div <= #(delay_ps) 1'b1;
    end else begin
      count++;
      if (count == 2) div <= #(delay_ps) 1'b0;
    end
  end

  always @(rst) assert (!$isunknown(rst)) else $fatal(1, "counters: rst is unknown");
endmodule
