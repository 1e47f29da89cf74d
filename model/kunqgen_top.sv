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
  logic [5:0] trim;

  // a bench may move the held band's frequency by this factor
  real drift = 1.0;

  kunqgen_logic logic_block (
    .clk(ref_clk), .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .div, .lockwin, .qerr, .bias_en, .ring_en, .pfd_en, .vhold_en, .div_rst, .qen, .chop,
    .band, .p4, .s, .trim, .locked);

  kunqgen_model analog (
    .ref_in, .bias_en, .ring_en, .pfd_en, .vhold_en, .rst(div_rst),
    .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]), .p4, .s0(s[0]), .s1(s[1]),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]),
    .qen, .chop, .drift, .ck_i, .ck_q, .ck_ib, .ck_qb, .div, .lockwin, .qerr, .ref_clk, .vctrl);
endmodule
