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
  input  logic trim_iq_u1, trim_iq_u2, trim_iq_u3, trim_iq_u4, trim_iq_u5, trim_iq_u6, trim_iq_u7,
  input  logic trim_iq_b0, trim_iq_b1, trim_iq_b2, trim_iq_b3,
  input  logic trim_i_u1, trim_i_u2, trim_i_u3, trim_i_u4, trim_i_u5, trim_i_u6, trim_i_u7,
  input  logic trim_i_b0, trim_i_b1, trim_i_b2, trim_i_b3,
  input  logic trim_q_u1, trim_q_u2, trim_q_u3, trim_q_u4, trim_q_u5, trim_q_u6, trim_q_u7,
  input  logic trim_q_b0, trim_q_b1, trim_q_b2, trim_q_b3,
  input  logic qen,
  input  logic qsel0,
  input  logic qsel1,
  input  logic chop,
  input  logic os_pb0, os_pb1, os_pb2, os_pb3, os_pb4, os_pb5, os_pb6,
  input  logic os_nb0, os_nb1, os_nb2, os_nb3, os_nb4, os_nb5, os_nb6,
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
  logic decision;

  // reference and detector
  // The loop alone has no lock detection either, so its detector neither samples nor reads the lock window.
  refbuf xrefbuf (.ref_in, .ref_clk);
  pfd #(.LOCK_WINDOW(QUADRATURE)) xpfd (.ref_clk, .div, .en(pfd_en), .up, .upb, .dn, .dnb, .lockwin);
  pump xpump (.up, .dn, .biased, .vctrl, .current);
  bias xbias (.en(bias_en), .vhold_en, .biased, .hold_v, .hold_g);
  filter xfilter (.current, .hold_v, .hold_g, .ring_tap(ph0), .ref_clock(ref_clk), .vctrl);

  // oscillator and buffers
  ring xring (.vctrl, .en(ring_en), .band({band3, band2, band1, band0}), .drift,
              .p0(ph0), .p1(ph1), .p2(ph2), .p3(ph3), .p4(ph4), .p5(ph5), .p6(ph6), .p7(ph7));
  quadbuf xquadbuf (
    .p0(ph0), .p1(ph1), .p2(ph2), .p3(ph3), .p4(ph4), .p5(ph5), .p6(ph6), .p7(ph7),
    .trim_iq_u({trim_iq_u7, trim_iq_u6, trim_iq_u5, trim_iq_u4, trim_iq_u3, trim_iq_u2, trim_iq_u1}),
    .trim_iq_b({trim_iq_b3, trim_iq_b2, trim_iq_b1, trim_iq_b0}),
    .trim_i_u({trim_i_u7, trim_i_u6, trim_i_u5, trim_i_u4, trim_i_u3, trim_i_u2, trim_i_u1}),
    .trim_i_b({trim_i_b3, trim_i_b2, trim_i_b1, trim_i_b0}),
    .trim_q_u({trim_q_u7, trim_q_u6, trim_q_u5, trim_q_u4, trim_q_u3, trim_q_u2, trim_q_u1}),
    .trim_q_b({trim_q_b3, trim_q_b2, trim_q_b1, trim_q_b0}),
    .qen, .ck_i, .ck_q, .ck_ib, .ck_qb, .ck_div);

  // feedback divider
  prescaler xprescaler (.clk(ck_div), .mc, .out(prescaled));
  counters xcounters (.clk(prescaled), .p4, .s({s1, s0}), .rst, .mc, .div);

  // quadrature detector
  // A bench that runs the loop alone has no quadrature parameters: there the comparator's clock is held low,
  // so that it never decides, and qen low keeps the detector from reading its own.
  qdet xqdet (.ck_i, .ck_q, .ck_ib, .ck_qb, .en(qen), .qsel0, .qsel1, .vp, .vn);
  comparator xcomparator (
    .vp, .vn, .clk(QUADRATURE ? ref_clk : 1'b0), .chop,
    .os_pb({os_pb6, os_pb5, os_pb4, os_pb3, os_pb2, os_pb1, os_pb0}),
    .os_nb({os_nb6, os_nb5, os_nb4, os_nb3, os_nb2, os_nb1, os_nb0}),
    .q(decision));
  assign qerr = QUADRATURE ? decision : 1'b0;
endmodule
