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
    assert (get("pump_vctrl_v_0") > 0.0 && get($sformatf("pump_vctrl_v_%0d", points - 1)) < vdd)
      else $fatal(1, "pump: the vctrl grid reaches a rail");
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

  // past the measured grid the source keeps its last current, and the side driving toward a rail
  // falls linearly to zero there: up sinks toward ground, dn sources toward vdd
  function automatic real sink_a(real v);
    if (v < grid[0]) return up_a[0] * v / grid[0];
    if (v > grid[points - 1]) return up_a[points - 1];
    return interpolate(up_a, v);
  endfunction

  function automatic real source_a(real v);
    if (v > grid[points - 1]) return dn_a[points - 1] * (vdd - v) / (vdd - grid[points - 1]);
    if (v < grid[0]) return dn_a[0];
    return interpolate(dn_a, v);
  endfunction

  // up sinks and dn sources, because the ring's gain is negative
  always @(up or dn or biased) begin
    assert (!$isunknown({up, dn, biased})) else $fatal(1, "pump: an input is unknown");
    if (!biased || (!up && !dn)) current = 0.0;
    else begin
      assert (vctrl >= 0.0 && vctrl <= vdd)
        else $fatal(1, "pump: vctrl %.4f V outside 0..vdd", vctrl);
      current = (dn ? source_a(vctrl) : 0.0) - (up ? sink_a(vctrl) : 0.0);
    end
  end
endmodule
