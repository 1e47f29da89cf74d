module kunqgen_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       div,
  input  logic       lockwin,
  input  logic       qerr,
  output logic       bias_en,
  output logic       ring_en,
  output logic       pfd_en,
  output logic       vhold_en,
  output logic       div_rst,
  output logic       qen,
  output logic       chop,
  output logic [3:0] band,
  output logic       p4,
  output logic [1:0] s,
  output logic [7:1] trim_iq_u,
  output logic [3:0] trim_iq_b,
  output logic [7:1] trim_i_u,
  output logic [3:0] trim_i_b,
  output logic [7:1] trim_q_u,
  output logic [3:0] trim_q_b,
  output logic [1:0] qsel,
  output logic [6:0] os_pb,
  output logic [6:0] os_nb,
  output logic       locked
);

  logic       reset_meta;
  logic       reset_n;
  logic       start;
  logic       lp_req;
  logic       band_override;
  logic       trim_override;
  logic [4:0] ndiv;
  logic [3:0] band_reg;
  logic [6:0] trim_iq_reg;
  logic [6:0] trim_i_reg;
  logic [6:0] trim_q_reg;
  logic [6:0] trim_iq;
  logic [6:0] trim_i;
  logic [6:0] trim_q;
  logic [7:0] offset_code;
  logic       qvalid;
  logic       ndiv_written;
  logic [2:0] state;
  logic       search_start;
  logic       search_done;
  logic       search_at_end;
  logic [3:0] search_band;
  logic       calibrate;
  logic       calibrating;
  logic       calibrated;
  logic       track;
  logic       lock_enable;
  logic       lost;
  logic       fail_lock;
  logic       fail_band;
  logic       fail_trim;

  // asynchronous assert, synchronised release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  kunqgen_regs regs (
    .clk           (clk),
    .rst_n         (reset_n),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .band_now      (band),
    .trim_iq_now   (trim_iq),
    .trim_i_now    (trim_i),
    .trim_q_now    (trim_q),
    .offset_now    (offset_code),
    .qvalid        (qvalid),
    .locked        (locked),
    .fail_band     (fail_band),
    .fail_lock     (fail_lock),
    .fail_trim     (fail_trim),
    .state         (state),
    .start         (start),
    .lp_req        (lp_req),
    .band_override (band_override),
    .trim_override (trim_override),
    .ndiv          (ndiv),
    .band_reg      (band_reg),
    .trim_iq_reg   (trim_iq_reg),
    .trim_i_reg    (trim_i_reg),
    .trim_q_reg    (trim_q_reg),
    .ndiv_written  (ndiv_written)
  );

  kunqgen_sequencer sequencer (
    .clk           (clk),
    .rst_n         (reset_n),
    .start         (start),
    .lp_req        (lp_req),
    .band_override (band_override),
    .ndiv_written  (ndiv_written),
    .search_done   (search_done),
    .search_at_end (search_at_end),
    .locked        (locked),
    .lost          (lost),
    .calibrated    (calibrated),
    .state         (state),
    .search_start  (search_start),
    .calibrate     (calibrate),
    .calibrating   (calibrating),
    .track         (track),
    .lock_enable   (lock_enable),
    .bias_en       (bias_en),
    .ring_en       (ring_en),
    .pfd_en        (pfd_en),
    .vhold_en      (vhold_en),
    .qen           (qen),
    .qvalid        (qvalid),
    .div_rst       (div_rst),
    .fail_lock     (fail_lock),
    .fail_band     (fail_band)
  );

  kunqgen_bandsearch bandsearch (
    .clk    (clk),
    .rst_n  (reset_n),
    .start  (search_start),
    .div    (div),
    .band   (search_band),
    .done   (search_done),
    .at_end (search_at_end)
  );

  kunqgen_lockdetect lockdetect (
    .clk     (clk),
    .rst_n   (reset_n),
    .enable  (lock_enable),
    .div     (div),
    .lockwin (lockwin),
    .locked  (locked),
    .lost    (lost)
  );

  kunqgen_quadloop quadloop (
    .clk         (clk),
    .rst_n       (reset_n),
    .qerr        (qerr),
    .qen         (qen),
    .calibrate   (calibrate),
    .calibrating (calibrating),
    .track       (track),
    .override    (trim_override),
    .override_iq (trim_iq_reg),
    .override_i  (trim_i_reg),
    .override_q  (trim_q_reg),
    .trim_iq_u   (trim_iq_u),
    .trim_iq_b   (trim_iq_b),
    .trim_i_u    (trim_i_u),
    .trim_i_b    (trim_i_b),
    .trim_q_u    (trim_q_u),
    .trim_q_b    (trim_q_b),
    .qsel        (qsel),
    .chop        (chop),
    .os_pb       (os_pb),
    .os_nb       (os_nb),
    .code_iq     (trim_iq),
    .code_i      (trim_i),
    .code_q      (trim_q),
    .offset_code (offset_code),
    .calibrated  (calibrated),
    .fail_trim   (fail_trim)
  );

  assign band = band_override ? band_reg : search_band;

  // N = 4(3 + p4) + s
  assign p4 = (ndiv >= 5'd16);
  assign s  = p4 ? 2'(ndiv - 5'd16) : 2'(ndiv - 5'd12);

endmodule
