`timescale 1ps/1fs

module bias (
  input  logic en,
  input  logic vhold_en,
  output logic biased,
  output real  hold_v,
  output real  hold_g
);
  import kunqgen_params::*;

  real level, conductance;

  initial begin
    level = get("hold_v");
    conductance = 1.0 / get("hold_r_ohm");
  end

  assign biased = en;
  assign hold_v = level;
  assign hold_g = vhold_en ? conductance : 0.0;

  always @(en or vhold_en)
    assert (!$isunknown({en, vhold_en})) else $fatal(1, "bias: en or vhold_en is unknown");
endmodule
