`timescale 1ps/1fs

module prescaler (
  input  logic clk,
  input  logic mc,
  output logic out
);
  import kunqgen_params::*;

  int count = 0;
  real fmax_hz = 0.0;
  real last_ps = -1.0;

  initial out = 0;

  // mc is read at the fourth edge of a cycle: low divides by 5, high by 4
  always @(posedge clk) begin
    if (fmax_hz == 0.0) fmax_hz = get("divider_fmax_hz");
    if (last_ps >= 0.0)
      assert ($realtime - last_ps >= 1e12 / fmax_hz)
        else $fatal(1, "prescaler: clock at %.3f GHz above divider_fmax_hz", 1e3 / ($realtime - last_ps));
    last_ps = $realtime;
    count++;
    if (count == 4) assert (!$isunknown(mc)) else $fatal(1, "prescaler: mc is unknown");
    if (count == 5 || (count == 4 && mc)) begin
      count = 0;
      out = 1;
    end else if (count == 2) out = 0;
  end
endmodule
