`timescale 1ps/1fs

module pump (
  input  logic up,
  input  logic dn,
  input  logic biased,
  input  real  vctrl,
  output real  current
);
  import kunqgen_params::*;

  int points;
  real grid[], up_a[], dn_a[];
  real vdd;

  initial begin
    current = 0.0;
    vdd = get("vdd_v");
    points = int'(get("pump_points"));
    assert (points >= 2 && points <= 32) else $fatal(1, "pump: pump_points %0d outside 2..32", points);
    grid = new[points];
    up_a = new[points];
    dn_a = new[points];
    for (int k = 0; k < points; k++) begin
      grid[k] = get($sformatf("pump_vctrl_v_%0d", k));
      up_a[k] = magnitude(get($sformatf("pump_up_a_%0d", k)));
      dn_a[k] = magnitude(get($sformatf("pump_dn_a_%0d", k)));
      if (k > 0) assert (grid[k] > grid[k - 1]) else $fatal(1, "pump: vctrl grid does not rise at %0d", k);
    end
  end

  function automatic real interpolate(real curve[], real v);
    int k = 0;
    while (k < points - 2 && v > grid[k + 1]) k++;
    return curve[k] + (curve[k + 1] - curve[k]) * (v - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  // up sinks and dn sources, because the ring's gain is negative
  always @(up or dn or biased) begin
    assert (!$isunknown({up, dn, biased})) else $fatal(1, "pump: an input is unknown");
    if (!biased || (!up && !dn)) current = 0.0;
    else begin
      assert (vctrl >= 0.0 && vctrl <= vdd)
        else $fatal(1, "pump: vctrl %.4f V outside 0..vdd", vctrl);
      assert (vctrl >= grid[0] && vctrl <= grid[points - 1])
        else $fatal(1, "pump: vctrl %.4f V outside the grid %.4f..%.4f V", vctrl, grid[0], grid[points - 1]);
      current = (dn ? interpolate(dn_a, vctrl) : 0.0) - (up ? interpolate(up_a, vctrl) : 0.0);
    end
  end
endmodule
