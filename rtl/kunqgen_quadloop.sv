module kunqgen_quadloop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       qerr,
  input  logic       qen,
  input  logic       calibrate,
  input  logic       calibrating,
  input  logic       track,
  input  logic       override,
  input  logic [6:0] override_iq,
  input  logic [6:0] override_i,
  input  logic [6:0] override_q,
  output logic [7:1] trim_iq_u,
  output logic [3:0] trim_iq_b,
  output logic [7:1] trim_i_u,
  output logic [3:0] trim_i_b,
  output logic [7:1] trim_q_u,
  output logic [3:0] trim_q_b,
  output logic [1:0] qsel,
  output logic       chop,
  output logic [6:0] os_pb,
  output logic [6:0] os_nb,
  output logic [6:0] code_iq,
  output logic [6:0] code_i,
  output logic [6:0] code_q,
  output logic [7:0] offset_code,
  output logic       calibrated,
  output logic       fail_trim
);

  // trim lines change on a rising edge, so a trial is decided on the comparator cycle that starts
  // six reference cycles after its lines have moved
  localparam logic [2:0] TrimSettle   = 3'd7;
  localparam logic [2:0] OffsetSettle = 3'd1;
  localparam logic signed [4:0] Votes = 5'sd8;
  localparam logic [5:0] Serve        = 6'd63;
  localparam logic [9:0] Timeout      = 10'd639;

  localparam logic [1:0] SelectI      = 2'd0;
  localparam logic [1:0] SelectQ      = 2'd1;
  localparam logic [1:0] SelectIq     = 2'd2;
  localparam logic [1:0] SelectOffset = 2'd3;

  typedef enum logic [2:0] {Idle, OffsetSearch, TrimSearch, EndCheck, Tracking} mode_t;

  mode_t      mode;
  logic [1:0] select;
  logic [6:0] code [3];
  logic [6:0] trial;
  logic [2:0] bit_index;
  logic [2:0] settle;
  logic       second_pass;
  logic [6:0] first_result;
  logic       first_beyond;
  logic       tie_up;
  logic [7:0] offset_trial;
  logic [2:0] offset_bit;
  logic       in_tracking;
  logic signed [4:0] votes;
  logic [2:0] beyond_run;
  logic       dither_request;
  logic [5:0] served;
  logic [9:0] elapsed;
  logic       qsel_request;
  logic [1:0] qsel_next;
  logic       chop_request;
  logic       qerr_fall;
  logic       decide;
  logic       down;
  logic       at_end;
  logic [6:0] trim_kept;
  logic [7:0] offset_kept;
  logic [6:0] applied [3];
  logic [6:0] override_code [3];
  logic [7:0] offset_applied;

  // qerr is valid while clk is high and is taken on the falling edge, so a decision at a rising edge
  // uses the comparator cycle that began one edge earlier
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) qerr_fall <= 1'b0;
    else        qerr_fall <= qerr;
  end

  assign decide = (settle == 3'd0) && qen;
  assign down   = qerr_fall;
  // a decision that asks beyond an end of the code's range
  assign at_end = down ? (code[select] == 7'd0) : (code[select] == 7'd127);

  // successive approximation: q high asks for a lower trim code and a higher offset code
  assign trim_kept   = down ? (trial & ~(7'd1 << bit_index)) : trial;
  assign offset_kept = down ? offset_trial : (offset_trial & ~(8'd1 << offset_bit));

  assign override_code[SelectI]  = override_i ^ 7'h40;
  assign override_code[SelectQ]  = override_q ^ 7'h40;
  assign override_code[SelectIq] = override_iq ^ 7'h40;

  // codes at the switches, offset binary
  always_comb begin
    for (int k = 0; k < 3; k++) begin
      if (override)
        applied[k] = override_code[k];
      else if ((mode == TrimSearch || mode == EndCheck) && select == 2'(k))
        applied[k] = trial;
      else
        applied[k] = code[k];
    end
    if (mode == OffsetSearch)
      offset_applied = offset_trial ^ 8'h80;
    else if (mode == Tracking && dither_request && offset_code != 8'd127)
      offset_applied = offset_code + 8'd1;
    else
      offset_applied = offset_code;
  end

  assign code_i  = applied[SelectI] ^ 7'h40;
  assign code_q  = applied[SelectQ] ^ 7'h40;
  assign code_iq = applied[SelectIq] ^ 7'h40;

  // mean of the two chop states, each the floor of its null; ties round down and up in turn
  function automatic logic [6:0] mean(input logic [6:0] a, input logic [6:0] b, input logic up);
    logic [8:0] sum;
    logic [7:0] half;
    sum  = {2'd0, a} + {2'd0, b} + 9'd1;
    half = 8'((sum + {8'd0, sum[0] & up}) >> 1);
    return half[7] ? 7'd127 : half[6:0];
  endfunction

  function automatic logic [1:0] qsel_of(input logic [1:0] target);
    case (target)
      SelectI:  return 2'd1;
      SelectQ:  return 2'd2;
      SelectIq: return 2'd0;
      default:  return 2'd3;
    endcase
  endfunction

  function automatic logic [7:0] clamp_offset(input logic [7:0] biased);
    return (biased == 8'd0) ? 8'h81 : (biased ^ 8'h80);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= Idle;
      select       <= SelectI;
      code[0]      <= 7'd64;
      code[1]      <= 7'd64;
      code[2]      <= 7'd64;
      trial        <= 7'd64;
      bit_index    <= 3'd6;
      settle       <= 3'd0;
      second_pass  <= 1'b0;
      first_result <= 7'd0;
      first_beyond <= 1'b0;
      tie_up       <= 1'b0;
      offset_trial <= 8'h80;
      offset_bit   <= 3'd7;
      offset_code  <= 8'd0;
      in_tracking  <= 1'b0;
      votes        <= 5'sd0;
      beyond_run   <= 3'd0;
      dither_request <= 1'b0;
      served       <= 6'd0;
      elapsed      <= 10'd0;
      qsel_request <= 1'b0;
      qsel_next    <= 2'd3;
      chop_request <= 1'b0;
      calibrated   <= 1'b0;
      fail_trim    <= 1'b0;
    end else begin
      calibrated   <= 1'b0;
      qsel_request <= 1'b0;
      if (settle != 3'd0) settle <= settle - 3'd1;
      if (override) begin
        code[SelectI]  <= override_code[SelectI];
        code[SelectQ]  <= override_code[SelectQ];
        code[SelectIq] <= override_code[SelectIq];
      end

      if (calibrate) begin
        mode         <= OffsetSearch;
        in_tracking  <= 1'b0;
        select       <= SelectOffset;
        qsel_next    <= 2'd3;
        qsel_request <= 1'b1;
        chop_request <= 1'b0;
        offset_trial <= 8'h80;
        offset_bit   <= 3'd7;
        settle       <= TrimSettle;
        elapsed      <= 10'd0;
        fail_trim    <= 1'b0;
      end else if (mode != Idle && !in_tracking && (!calibrating || elapsed == Timeout)) begin
        // calibration left early, or timed out
        mode <= Idle;
        if (calibrating) begin
          fail_trim  <= 1'b1;
          calibrated <= 1'b1;
        end
      end else if (mode != Idle && in_tracking && !track) begin
        mode <= Idle;
      end else begin
        if (mode != Idle && !in_tracking) elapsed <= elapsed + 10'd1;
        case (mode)
          Idle: begin
            if (track) begin
              mode         <= Tracking;
              in_tracking  <= 1'b1;
              select       <= SelectI;
              qsel_next    <= qsel_of(SelectI);
              qsel_request <= 1'b1;
              settle       <= TrimSettle;
              votes        <= 5'sd0;
              beyond_run   <= 3'd0;
              served       <= 6'd0;
            end
          end

          // comparator offset at qsel 3, chop low
          OffsetSearch: begin
            if (decide) begin
              if (offset_bit != 3'd0) begin
                offset_trial <= offset_kept | (8'd1 << (offset_bit - 3'd1));
                offset_bit   <= offset_bit - 3'd1;
                settle       <= OffsetSettle;
              end else begin
                offset_code  <= clamp_offset(offset_kept);
                select       <= SelectI;
                qsel_next    <= qsel_of(SelectI);
                qsel_request <= 1'b1;
                settle       <= TrimSettle;
                votes        <= 5'sd0;
                beyond_run   <= 3'd0;
                served       <= 6'd0;
                trial        <= 7'd64;
                bit_index    <= 3'd6;
                second_pass  <= 1'b0;
                if (in_tracking) begin
                  mode <= Tracking;
                end else if (override) begin
                  mode       <= Idle;
                  calibrated <= 1'b1;
                end else begin
                  mode <= TrimSearch;
                end
              end
            end
          end

          // one pass a chop state, MSB first
          TrimSearch: begin
            if (decide) begin
              if (bit_index != 3'd0) begin
                trial     <= trim_kept | (7'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                settle    <= TrimSettle;
              end else if (trim_kept == 7'd0 || trim_kept == 7'd127) begin
                trial  <= trim_kept;
                settle <= TrimSettle;
                mode   <= EndCheck;
              end else begin
                end_pass(trim_kept, 1'b0);
              end
            end
          end

          // a pass ending at 0 or 127 decides once more at that end
          EndCheck: begin
            if (decide) end_pass(trial, (trial == 7'd0) ? down : !down);
          end

          // One step for a net count of eight decisions one way. Chop alternates every cycle and the
          // offset code every second cycle between the search's floor and one above, so that over four
          // cycles the comparator's residual offset (up to one offset step) cancels to half a step. At an
          // end of the range, fail_trim needs eight decisions in a row beyond it, in every chop and offset
          // state, so a null within the comparator's resolution of the end raises no flag.
          Tracking: begin
            chop_request <= ~chop_request;
            if (chop_request) dither_request <= ~dither_request;
            if (override) begin
              votes      <= 5'sd0;
              beyond_run <= 3'd0;
              served     <= 6'd0;
              next_round();
            end else if (decide) begin
              served     <= served + 6'd1;
              beyond_run <= at_end ? beyond_run + 3'd1 : 3'd0;
              if (at_end && beyond_run == 3'd7) fail_trim <= 1'b1;
              if (down && votes == -(Votes - 5'sd1)) begin
                votes <= 5'sd0;
                if (!at_end) begin
                  settle       <= TrimSettle;
                  code[select] <= code[select] - 7'd1;
                end
              end else if (!down && votes == Votes - 5'sd1) begin
                votes <= 5'sd0;
                if (!at_end) begin
                  settle       <= TrimSettle;
                  code[select] <= code[select] + 7'd1;
                end
              end else begin
                votes <= down ? votes - 5'sd1 : votes + 5'sd1;
              end
              if (served == Serve) begin
                votes      <= 5'sd0;
                beyond_run <= 3'd0;
                served     <= 6'd0;
                next_round();
              end
            end
          end

          default: mode <= Idle;
        endcase
      end
    end
  end

  // the first pass is kept for the second; after the second, a code asking beyond an end in one
  // chop state stays at that end, and fail_trim is set only when both ask beyond the same end
  task automatic end_pass(input logic [6:0] result, input logic beyond);
    if (!second_pass) begin
      first_result <= result;
      first_beyond <= beyond;
      second_pass  <= 1'b1;
      chop_request <= 1'b1;
      trial        <= 7'd64;
      bit_index    <= 3'd6;
      settle       <= TrimSettle;
      mode         <= TrimSearch;
    end else begin
      if (beyond && first_beyond && result == first_result) begin
        code[select] <= result;
        fail_trim    <= 1'b1;
      end else if (beyond) begin
        code[select] <= result;
      end else if (first_beyond) begin
        code[select] <= first_result;
      end else begin
        code[select] <= mean(first_result, result, tie_up);
        if (first_result[0] == result[0]) tie_up <= ~tie_up;
      end
      next_code();
    end
  endtask

  // next code of the calibration, or its end
  task automatic next_code();
    second_pass  <= 1'b0;
    chop_request <= 1'b0;
    trial        <= 7'd64;
    bit_index    <= 3'd6;
    settle       <= TrimSettle;
    case (select)
      SelectI: begin
        select       <= SelectQ;
        qsel_next    <= qsel_of(SelectQ);
        qsel_request <= 1'b1;
        mode         <= TrimSearch;
      end
      SelectQ: begin
        select       <= SelectIq;
        qsel_next    <= qsel_of(SelectIq);
        qsel_request <= 1'b1;
        mode         <= TrimSearch;
      end
      default: begin
        mode       <= Idle;
        calibrated <= 1'b1;
      end
    endcase
  endtask

  // tracking serves trim_i, trim_q and trim_iq, then searches the offset again
  task automatic next_round();
    settle       <= TrimSettle;
    qsel_request <= 1'b1;
    case (select)
      SelectI: begin
        select    <= SelectQ;
        qsel_next <= qsel_of(SelectQ);
      end
      SelectQ: begin
        select    <= SelectIq;
        qsel_next <= qsel_of(SelectIq);
      end
      default: begin
        select       <= SelectOffset;
        qsel_next    <= 2'd3;
        mode         <= OffsetSearch;
        chop_request <= 1'b0;
        dither_request <= 1'b0;
        offset_trial <= 8'h80;
        offset_bit   <= 3'd7;
      end
    endcase
  endtask

  // analog controls, each from its own flip-flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_iq_u <= 7'b0001111;
      trim_i_u  <= 7'b0001111;
      trim_q_u  <= 7'b0001111;
      trim_iq_b <= 4'd0;
      trim_i_b  <= 4'd0;
      trim_q_b  <= 4'd0;
      qsel      <= 2'd3;
    end else begin
      trim_iq_u <= thermometer(applied[SelectIq][6:4]);
      trim_i_u  <= thermometer(applied[SelectI][6:4]);
      trim_q_u  <= thermometer(applied[SelectQ][6:4]);
      trim_iq_b <= applied[SelectIq][3:0];
      trim_i_b  <= applied[SelectI][3:0];
      trim_q_b  <= applied[SelectQ][3:0];
      if (qsel_request) qsel <= qsel_next;
    end
  end

  function automatic logic [7:1] thermometer(input logic [2:0] units);
    logic [7:1] lines;
    for (int k = 1; k <= 7; k++) lines[k] = (3'(k) <= units);
    return lines;
  endfunction

  // chop and the offset lines move while the comparator is in reset. The lines are held active high in
  // their flip-flops, so that flops that start at zero in simulation read as offset code 0.
  logic [6:0] offset_positive;
  logic [6:0] offset_negative;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop            <= 1'b0;
      offset_positive <= 7'd0;
      offset_negative <= 7'd0;
    end else begin
      chop            <= chop_request;
      offset_positive <= offset_applied[7] ? 7'd0 : offset_applied[6:0];
      offset_negative <= offset_applied[7] ? 7'(-offset_applied) : 7'd0;
    end
  end

  assign os_pb = ~offset_positive;
  assign os_nb = ~offset_negative;

endmodule
