module kunqgen_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic [3:0] band_now,
  input  logic [6:0] trim_iq_now,
  input  logic [6:0] trim_i_now,
  input  logic [6:0] trim_q_now,
  input  logic [7:0] offset_now,
  input  logic       qvalid,
  input  logic       locked,
  input  logic       fail_band,
  input  logic       fail_lock,
  input  logic       fail_trim,
  input  logic [2:0] state,
  output logic       start,
  output logic       lp_req,
  output logic       band_override,
  output logic       trim_override,
  output logic [4:0] ndiv,
  output logic [3:0] band_reg,
  output logic [6:0] trim_iq_reg,
  output logic [6:0] trim_i_reg,
  output logic [6:0] trim_q_reg,
  output logic       ndiv_written
);

  localparam logic [2:0] AddrCtrl   = 3'd0;
  localparam logic [2:0] AddrNdiv   = 3'd1;
  localparam logic [2:0] AddrBand   = 3'd2;
  localparam logic [2:0] AddrTrimIq = 3'd3;
  localparam logic [2:0] AddrStatus = 3'd4;
  localparam logic [2:0] AddrTrimI  = 3'd5;
  localparam logic [2:0] AddrTrimQ  = 3'd6;
  localparam logic [2:0] AddrOffset = 3'd7;

  logic       n_err;
  logic [7:0] trim_iq_read, trim_i_read, trim_q_read;

  assign trim_iq_read = {trim_iq_now[6], trim_iq_now};
  assign trim_i_read  = {trim_i_now[6], trim_i_now};
  assign trim_q_read  = {trim_q_now[6], trim_q_now};

  logic       ndiv_legal;
  assign ndiv_legal = (reg_wdata[7:5] == 3'd0) && (reg_wdata[4:0] >= 5'd12) && (reg_wdata[4:0] <= 5'd18);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b1;
      lp_req        <= 1'b0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      ndiv          <= 5'd18;
      band_reg      <= 4'd0;
      trim_iq_reg   <= 7'd0;
      trim_i_reg    <= 7'd0;
      trim_q_reg    <= 7'd0;
      n_err         <= 1'b0;
      ndiv_written  <= 1'b0;
    end else begin
      ndiv_written <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          AddrCtrl: {trim_override, band_override, lp_req, start} <= reg_wdata[3:0];
          AddrNdiv: begin
            if (ndiv_legal) begin
              ndiv         <= reg_wdata[4:0];
              n_err        <= 1'b0;
              ndiv_written <= 1'b1;
            end else begin
              n_err <= 1'b1;
            end
          end
          AddrBand:   band_reg    <= reg_wdata[3:0];
          AddrTrimIq: trim_iq_reg <= reg_wdata[6:0];
          AddrTrimI:  trim_i_reg  <= reg_wdata[6:0];
          AddrTrimQ:  trim_q_reg  <= reg_wdata[6:0];
          default: ;
        endcase
      end
    end
  end

  // band and the codes read back what drives the analog side
  always_comb begin
    case (reg_addr)
      AddrCtrl:   reg_rdata = {4'd0, trim_override, band_override, lp_req, start};
      AddrNdiv:   reg_rdata = {n_err, 2'd0, ndiv};
      AddrBand:   reg_rdata = {4'd0, band_now};
      AddrTrimIq: reg_rdata = trim_iq_read;
      AddrStatus: reg_rdata = {qvalid, state, fail_trim, fail_lock, fail_band, locked};
      AddrTrimI:  reg_rdata = trim_i_read;
      AddrTrimQ:  reg_rdata = trim_q_read;
      AddrOffset: reg_rdata = offset_now;
      default:    reg_rdata = 8'd0;
    endcase
  end

endmodule
