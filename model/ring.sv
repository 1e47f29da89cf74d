`timescale 1ps/1fs

module ring (
  input  real        vctrl,
  input  logic       en,
  input  logic [3:0] band,
  input  real        drift,
  output logic       p0, p1, p2, p3, p4, p5, p6, p7
);
  import kunqgen_params::*;

  real start_ps;
  // share of the current half period already run; the first edge after a start is p0 rising
  real done = 1.0;
  real stop_ps = 0.0;
  logic level = 0;

  initial begin
    p0 = 0;
    p1 = 0;
    p2 = 0;
    p3 = 0;
  end

  assign p4 = ~p0;
  assign p5 = ~p1;
  assign p6 = ~p2;
  assign p7 = ~p3;

  function automatic real frequency();
    real hz;
    assert (!$isunknown(band)) else $fatal(1, "ring: band is unknown");
    hz = ring_hz(int'(band), vctrl) * drift;
    assert (hz > 0.0) else $fatal(1, "ring: band %0d gives %.4g Hz at %.4f V", band, hz, vctrl);
    return hz;
  endfunction

  always @(negedge en) stop_ps = $realtime;

  always begin
    real half_ps, left_ps, begun_ps;
    wait (en === 1'b1);
    if (start_ps == 0.0) start_ps = get("ring_start_s") * 1e12;
    #(start_ps);
    while (en === 1'b1) begin
      half_ps = 0.5e12 / frequency();
      left_ps = (1.0 - done) * half_ps;
      begun_ps = $realtime;
      if (left_ps > 0.0) #(left_ps);
      if (en !== 1'b1) begin
        // stopped inside the interval: keep the phase reached at en's fall
        if (left_ps > 0.0) done += (1.0 - done) * (stop_ps - begun_ps) / left_ps;
        break;
      end
      done = 0.0;
      level = ~level;
      p0 = level;
      p1 <= #(half_ps / 4.0) level;
      p2 <= #(half_ps / 2.0) level;
      p3 <= #(half_ps * 0.75) level;
    end
  end

  always @(en) assert (!$isunknown(en)) else $fatal(1, "ring: en is unknown");
endmodule
