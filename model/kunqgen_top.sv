`timescale 1ps/1fs

module kunqgen_top (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       ck_i,
  output logic       ck_q,
  output logic       ck_ib,
  output logic       ck_qb,
  output logic       locked,
  output real        vctrl
);
  logic ref_clk, div, lockwin, qerr;
  logic bias_en, ring_en, pfd_en, vhold_en, div_rst, qen, chop, p4;
  logic [3:0] band;
  logic [1:0] s;
  logic [7:1] trim_iq_u, trim_i_u, trim_q_u;
  logic [3:0] trim_iq_b, trim_i_b, trim_q_b;
  logic [1:0] qsel;
  logic [6:0] os_pb, os_nb;

  // a bench may move the held band's frequency by this factor
  real drift = 1.0;

  kunqgen_logic logic_block (
    .clk(ref_clk), .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .div, .lockwin, .qerr, .bias_en, .ring_en, .pfd_en, .vhold_en, .div_rst, .qen, .chop,
    .band, .p4, .s, .trim_iq_u, .trim_iq_b, .trim_i_u, .trim_i_b, .trim_q_u, .trim_q_b,
    .qsel, .os_pb, .os_nb, .locked);

  kunqgen_model analog (
    .ref_in, .bias_en, .ring_en, .pfd_en, .vhold_en, .rst(div_rst),
    .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]), .p4, .s0(s[0]), .s1(s[1]),
    .trim_iq_u1(trim_iq_u[1]), .trim_iq_u2(trim_iq_u[2]), .trim_iq_u3(trim_iq_u[3]), .trim_iq_u4(trim_iq_u[4]),
    .trim_iq_u5(trim_iq_u[5]), .trim_iq_u6(trim_iq_u[6]), .trim_iq_u7(trim_iq_u[7]),
    .trim_iq_b0(trim_iq_b[0]), .trim_iq_b1(trim_iq_b[1]), .trim_iq_b2(trim_iq_b[2]), .trim_iq_b3(trim_iq_b[3]),
    .trim_i_u1(trim_i_u[1]), .trim_i_u2(trim_i_u[2]), .trim_i_u3(trim_i_u[3]), .trim_i_u4(trim_i_u[4]),
    .trim_i_u5(trim_i_u[5]), .trim_i_u6(trim_i_u[6]), .trim_i_u7(trim_i_u[7]),
    .trim_i_b0(trim_i_b[0]), .trim_i_b1(trim_i_b[1]), .trim_i_b2(trim_i_b[2]), .trim_i_b3(trim_i_b[3]),
    .trim_q_u1(trim_q_u[1]), .trim_q_u2(trim_q_u[2]), .trim_q_u3(trim_q_u[3]), .trim_q_u4(trim_q_u[4]),
    .trim_q_u5(trim_q_u[5]), .trim_q_u6(trim_q_u[6]), .trim_q_u7(trim_q_u[7]),
    .trim_q_b0(trim_q_b[0]), .trim_q_b1(trim_q_b[1]), .trim_q_b2(trim_q_b[2]), .trim_q_b3(trim_q_b[3]),
    .qen, .qsel0(qsel[0]), .qsel1(qsel[1]), .chop,
    .os_pb0(os_pb[0]), .os_pb1(os_pb[1]), .os_pb2(os_pb[2]), .os_pb3(os_pb[3]), .os_pb4(os_pb[4]),
    .os_pb5(os_pb[5]), .os_pb6(os_pb[6]),
    .os_nb0(os_nb[0]), .os_nb1(os_nb[1]), .os_nb2(os_nb[2]), .os_nb3(os_nb[3]), .os_nb4(os_nb[4]),
    .os_nb5(os_nb[5]), .os_nb6(os_nb[6]),
    .drift, .ck_i, .ck_q, .ck_ib, .ck_qb, .div, .lockwin, .qerr, .ref_clk, .vctrl);
endmodule
