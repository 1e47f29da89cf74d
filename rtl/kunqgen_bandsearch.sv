module kunqgen_bandsearch (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       div,
  output logic [3:0] band,
  output logic       done,
  output logic       at_end
);

  localparam logic [8:0] Window = 9'd64;
  localparam logic [9:0] Target = 10'd64;
  localparam logic [3:0] Settle = 4'd8;

  typedef enum logic [2:0] {Idle, Settling, Counting, Waiting, Final, Recount} step_t;

  step_t      step;
  logic [3:0] base;
  logic [1:0] bit_index;
  logic [3:0] settle;
  logic       count_start;
  logic       count_busy;
  logic       count_done;
  logic [9:0] count;
  logic       recount;
  logic [3:0] kept_band;
  logic [9:0] kept_count;
  logic       have_rejected;
  logic [3:0] rejected_band;
  logic [9:0] rejected_count;
  logic [9:0] kept_distance;
  logic [9:0] rejected_distance;
  logic [3:0] chosen;

  kunqgen_counter counter (
    .clk    (clk),
    .rst_n  (rst_n),
    .div    (div),
    .start  (count_start),
    .length (Window),
    .busy   (count_busy),
    .done   (count_done),
    .count  (count)
  );

  assign kept_distance     = (kept_count > Target) ? kept_count - Target : Target - kept_count;
  assign rejected_distance = (rejected_count > Target) ? rejected_count - Target : Target - rejected_count;

  assign chosen = (have_rejected && (rejected_distance < kept_distance)) ? rejected_band : kept_band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= Idle;
      band           <= 4'd0;
      base           <= 4'd0;
      bit_index      <= 2'd3;
      settle         <= 4'd0;
      count_start    <= 1'b0;
      recount        <= 1'b0;
      kept_band      <= 4'd0;
      kept_count     <= 10'd0;
      have_rejected  <= 1'b0;
      rejected_band  <= 4'd0;
      rejected_count <= 10'd0;
      done           <= 1'b0;
      at_end         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (start) begin
        base          <= 4'd0;
        band          <= 4'b1000;
        bit_index     <= 2'd3;
        settle        <= Settle;
        recount       <= 1'b0;
        have_rejected <= 1'b0;
        kept_band     <= 4'd0;
        kept_count    <= 10'd0;
        step          <= Settling;
      end else begin
        case (step)
          Idle: ;

          // ring and vctrl settle after a band change
          Settling: begin
            if (settle != 4'd0) settle <= settle - 4'd1;
            else if (!count_busy) begin
              count_start <= 1'b1;
              step        <= Counting;
            end
          end

          Counting: step <= Waiting;

          Waiting: begin
            if (count_done) begin
              if (recount) begin
                kept_count <= count;
                step       <= Final;
              end else begin
                // a count above 64 means the ring is too fast, so the trial bit is cleared
                if (count > Target) begin
                  have_rejected  <= 1'b1;
                  rejected_band  <= band;
                  rejected_count <= count;
                end else begin
                  base       <= band;
                  kept_band  <= band;
                  kept_count <= count;
                end
                if (bit_index == 2'd0) begin
                  step <= Recount;
                end else begin
                  bit_index <= bit_index - 2'd1;
                  band      <= ((count > Target) ? base : band) | (4'd1 << (bit_index - 2'd1));
                  settle    <= Settle;
                  step      <= Settling;
                end
              end
            end
          end

          // a search that ends at band 0 or 15 counts that band once more
          Recount: begin
            band <= base;
            if (base == 4'd0 || base == 4'd15) begin
              kept_band <= base;
              recount   <= 1'b1;
              settle    <= Settle;
              step      <= Settling;
            end else begin
              step <= Final;
            end
          end

          // keep the nearer of the last kept and the last rejected trial
          Final: begin
            band   <= chosen;
            at_end <= (chosen == 4'd0) || (chosen == 4'd15);
            done   <= 1'b1;
            step   <= Idle;
          end

          default: step <= Idle;
        endcase
      end
    end
  end

endmodule
