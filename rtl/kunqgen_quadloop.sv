module kunqgen_quadloop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       qerr,
  input  logic       qen,
  input  logic       calibrate,
  input  logic       calibrating,
  input  logic       track,
  input  logic       override,
  input  logic [5:0] override_code,
  output logic [5:0] trim,
  output logic       chop,
  output logic       calibrated,
  output logic       fail_trim
);

  localparam logic [2:0] Settle = 3'd6;
  localparam logic [3:0] Agree  = 4'd8;

  typedef enum logic [2:0] {Idle, Search, EdgeCheck, Tracking} mode_t;

  mode_t      mode;
  logic       qerr_fall;
  logic       chop_request;
  logic [5:0] code;
  logic [5:0] trial;
  logic [2:0] bit_index;
  logic [2:0] settle;
  logic       second_pass;
  logic [5:0] first_code;
  logic [5:0] code_mean;
  logic       direction;
  logic [3:0] agreed;
  logic       down;
  logic [5:0] kept;

  // qerr is valid while clk is high and is taken on the falling edge. A decision at a rising edge
  // therefore uses the comparator cycle that began one edge earlier.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) qerr_fall <= 1'b0;
    else        qerr_fall <= qerr;
  end

  // chop moves only on the falling edge, while the comparator is in reset
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) chop <= 1'b0;
    else        chop <= chop_request;
  end

  assign down     = qerr_fall;
  assign kept     = down ? (trial & ~(6'd1 << bit_index)) : trial;
  function automatic logic [5:0] mean(input logic [5:0] a, input logic [5:0] b);
    return 6'(({1'b0, a} + {1'b0, b} + 7'd1) >> 1);
  endfunction

  assign code_mean = mean(first_code, kept);
  assign trim     = override ? (override_code ^ 6'h20) : ((mode == Search || mode == EdgeCheck) ? trial : code);

  // the settle count of six after a trim change puts the first decision on a comparator cycle
  // that starts six reference cycles after the change
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= Idle;
      chop_request <= 1'b0;
      code         <= 6'd32;
      trial        <= 6'd32;
      bit_index    <= 3'd5;
      settle       <= 3'd0;
      second_pass  <= 1'b0;
      first_code   <= 6'd0;
      direction    <= 1'b0;
      agreed       <= 4'd0;
      calibrated   <= 1'b0;
      fail_trim    <= 1'b0;
    end else begin
      calibrated <= 1'b0;
      if (override) begin
        code   <= override_code ^ 6'h20;
        agreed <= 4'd0;
        if (calibrate) calibrated <= 1'b1;
        if (track) mode <= Tracking;
        else       mode <= Idle;
      end else if (calibrate) begin
        mode         <= Search;
        chop_request <= 1'b0;
        trial        <= 6'd32;
        bit_index    <= 3'd5;
        settle       <= Settle;
        second_pass  <= 1'b0;
        fail_trim    <= 1'b0;
      end else begin
        if (settle != 3'd0) settle <= settle - 3'd1;
        if ((mode == Search || mode == EdgeCheck) && !calibrating) mode <= Idle;
        else case (mode)
          Idle: begin
            agreed <= 4'd0;
            if (track) begin
              settle <= Settle;
              mode   <= Tracking;
            end
          end

          // successive approximation, MSB first, once with chop low and once with chop high
          Search: begin
            if (settle == 3'd0) begin
              if (bit_index != 3'd0) begin
                trial     <= kept | (6'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                settle    <= Settle;
              end else if (kept == 6'd0) begin
                trial  <= 6'd0;
                settle <= Settle;
                mode   <= EdgeCheck;
              end else begin
                if (kept == 6'd63 && qen) fail_trim <= 1'b1;
                if (!second_pass) begin
                  first_code   <= kept;
                  second_pass  <= 1'b1;
                  chop_request <= 1'b1;
                  trial        <= 6'd32;
                  bit_index    <= 3'd5;
                  settle       <= Settle;
                end else begin
                  code       <= code_mean;
                  calibrated <= 1'b1;
                  mode       <= Idle;
                end
              end
            end
          end

          // a pass that ends at 0 is checked once more at code 0
          EdgeCheck: begin
            if (settle == 3'd0) begin
              if (down && qen) fail_trim <= 1'b1;
              if (!second_pass) begin
                first_code   <= 6'd0;
                second_pass  <= 1'b1;
                chop_request <= 1'b1;
                trial        <= 6'd32;
                bit_index    <= 3'd5;
                settle       <= Settle;
                mode         <= Search;
              end else begin
                code       <= code_mean;
                calibrated <= 1'b1;
                mode       <= Idle;
              end
            end
          end

          // one step for eight agreeing decisions, chop alternating every cycle
          Tracking: begin
            chop_request <= ~chop_request;
            if (!track) begin
              agreed <= 4'd0;
              mode   <= Idle;
            end else if (settle == 3'd0) begin
              if (agreed != 4'd0 && down != direction) begin
                direction <= down;
                agreed    <= 4'd1;
              end else if (agreed == Agree - 4'd1) begin
                agreed <= 4'd0;
                settle <= Settle;
                if (down) begin
                  if (code == 6'd0) begin
                    if (qen) fail_trim <= 1'b1;
                  end else begin
                    code <= code - 6'd1;
                  end
                end else begin
                  if (code == 6'd63) begin
                    if (qen) fail_trim <= 1'b1;
                  end else begin
                    code <= code + 6'd1;
                  end
                end
              end else begin
                direction <= down;
                agreed    <= agreed + 4'd1;
              end
            end
          end

          default: mode <= Idle;
        endcase
      end
    end
  end

endmodule
