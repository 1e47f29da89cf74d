`timescale 1ps/1fs

module kunqgen_model #(
  parameter bit QUADRATURE = 1
) (
  input  logic ref_in,
  input  logic bias_en,
  input  logic ring_en,
  input  logic pfd_en,
  input  logic vhold_en,
  input  logic rst,
  input  logic band0, band1, band2, band3,
  input  logic p4,
  input  logic s0, s1,
  input  logic trim0, trim1, trim2, trim3, trim4, trim5,
  input  logic qen,
  input  logic chop,
  input  real  drift,
  output logic ck_i,
  output logic ck_q,
  output logic ck_ib,
  output logic ck_qb,
  output logic div,
  output logic lockwin,
  output logic qerr,
  output logic ref_clk,
  output real  vctrl
);
  logic up, upb, dn, dnb, biased;
  real current, hold_v, hold_g;
  logic ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7;
  logic ck_div, mc, prescaled;
  real vp, vn;

  // reference and detector
  refbuf xrefbuf (.ref_in, .ref_clk);
  pfd xpfd (.ref_clk, .div, .en(pfd_en), .up, .upb, .dn, .dnb, .lockwin);
  pump xpump (.up, .dn, .biased, .vctrl, .current);
  bias xbias (.en(bias_en), .vhold_en, .biased, .hold_v, .hold_g);
  filter xfilter (.current, .hold_v, .hold_g, .ring_tap(ph0), .ref_clock(ref_clk), .vctrl);

  // oscillator and buffers
  ring xring (.vctrl, .en(ring_en), .band({band3, band2, band1, band0}), .drift,
              .p0(ph0), .p1(ph1), .p2(ph2), .p3(ph3), .p4(ph4), .p5(ph5), .p6(ph6), .p7(ph7));
  quadbuf xquadbuf (.p0(ph0), .p1(ph1), .p2(ph2), .p3(ph3), .p4(ph4), .p5(ph5), .p6(ph6), .p7(ph7),
                    .trim({trim5, trim4, trim3, trim2, trim1, trim0}), .qen,
                    .ck_i, .ck_q, .ck_ib, .ck_qb, .ck_div);

  // feedback divider
  prescaler xprescaler (.clk(ck_div), .mc, .out(prescaled));
  counters xcounters (.clk(prescaled), .p4, .s({s1, s0}), .rst, .mc, .div);

  // quadrature detector, left out where a bench runs the loop alone
  if (QUADRATURE) begin : quadrature
    qdet xqdet (.ck_i, .ck_q, .ck_ib, .ck_qb, .en(qen), .vp, .vn);
    comparator xcomparator (.vp, .vn, .clk(ref_clk), .chop, .q(qerr));
  end else begin : no_quadrature
    assign qerr = 1'b0;
  end
endmodule
