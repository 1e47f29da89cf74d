module kunqgen_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       lp_req,
  input  logic       band_override,
  input  logic       ndiv_written,
  input  logic       search_done,
  input  logic       search_at_end,
  input  logic       locked,
  input  logic       lost,
  input  logic       calibrated,
  output logic [2:0] state,
  output logic       search_start,
  output logic       calibrate,
  output logic       calibrating,
  output logic       track,
  output logic       lock_enable,
  output logic       bias_en,
  output logic       ring_en,
  output logic       pfd_en,
  output logic       vhold_en,
  output logic       qen,
  output logic       qvalid,
  output logic       div_rst,
  output logic       fail_lock,
  output logic       fail_band
);

  localparam logic [2:0] Reset       = 3'd0;
  localparam logic [2:0] Bias        = 3'd1;
  localparam logic [2:0] BandSearch  = 3'd2;
  localparam logic [2:0] Lock        = 3'd3;
  localparam logic [2:0] Calibration = 3'd4;
  localparam logic [2:0] Tracking    = 3'd5;
  localparam logic [2:0] LowPower    = 3'd6;

  // vctrl reaches vhold through the filter's zero resistor, about 140 ns at tt and 200 ns at slow
  localparam logic [8:0] BiasCycles = 9'd192;
  localparam logic [8:0] LockCycles = 9'd500;
  localparam logic [4:0] WakeCycles = 5'd16;
  localparam logic [2:0] DivResetCycles = 3'd4;

  typedef enum logic [1:0] {Enter, Asleep, Waking} sleep_t;

  logic [8:0] timer;
  logic       timer_running;
  logic       second_try;
  sleep_t     sleep;
  logic [4:0] wake;
  logic [2:0] div_hold;
  logic       relock;

  assign relock = ((state >= BandSearch) && ndiv_written)
                || ((state == Calibration || state == Tracking || state == LowPower) && lost);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= Reset;
      timer         <= 9'd0;
      timer_running <= 1'b0;
      second_try    <= 1'b0;
      sleep         <= Enter;
      wake          <= 5'd0;
      search_start  <= 1'b0;
      calibrate     <= 1'b0;
      qvalid        <= 1'b0;
      fail_lock     <= 1'b0;
      fail_band     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      calibrate    <= 1'b0;
      qvalid       <= 1'b0;
      if (!start) begin
        state      <= Reset;
        second_try <= 1'b0;
        fail_lock  <= 1'b0;
        fail_band  <= 1'b0;
      end else if (relock) begin
        second_try <= 1'b0;
        fail_lock  <= 1'b0;
        fail_band  <= 1'b0;
        if (band_override) begin
          state         <= Lock;
          timer         <= LockCycles;
          timer_running <= 1'b1;
        end else begin
          state        <= BandSearch;
          search_start <= 1'b1;
        end
      end else begin
        case (state)
          Reset: begin
            state <= Bias;
            timer <= BiasCycles - 9'd1;
          end

          Bias: begin
            if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else if (band_override) begin
              state         <= Lock;
              timer         <= LockCycles;
              timer_running <= 1'b1;
            end else begin
              state        <= BandSearch;
              search_start <= 1'b1;
            end
          end

          BandSearch: begin
            if (search_done) begin
              state         <= Lock;
              timer         <= LockCycles;
              timer_running <= 1'b1;
            end
          end

          // a miss searches once more; a second miss flags and keeps waiting for lock
          Lock: begin
            if (locked) begin
              state         <= Calibration;
              calibrate     <= 1'b1;
              timer_running <= 1'b0;
            end else if (timer_running) begin
              if (timer != 9'd0) begin
                timer <= timer - 9'd1;
              end else if (!second_try) begin
                second_try <= 1'b1;
                if (band_override) begin
                  timer <= LockCycles;
                end else begin
                  state         <= BandSearch;
                  search_start  <= 1'b1;
                  timer_running <= 1'b0;
                end
              end else begin
                timer_running <= 1'b0;
                fail_lock     <= 1'b1;
                fail_band     <= search_at_end && !band_override;
              end
            end
          end

          Calibration: begin
            if (calibrated) begin
              state  <= Tracking;
              qvalid <= 1'b1;
            end
          end

          Tracking: begin
            if (lp_req) begin
              state <= LowPower;
              sleep <= Enter;
            end else begin
              qvalid <= 1'b1;
            end
          end

          // the code is held a cycle before qen falls, and qen is up 16 cycles before tracking resumes
          LowPower: begin
            case (sleep)
              Enter:  sleep <= Asleep;
              Asleep: begin
                if (!lp_req) begin
                  sleep <= Waking;
                  wake  <= WakeCycles - 5'd1;
                end
              end
              Waking: begin
                if (wake != 5'd0) begin
                  wake <= wake - 5'd1;
                end else begin
                  state  <= Tracking;
                  qvalid <= 1'b1;
                end
              end
              default: sleep <= Enter;
            endcase
          end

          default: state <= Reset;
        endcase
      end
    end
  end

  // counters held through reset and bias and for a few cycles after every ndiv change
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            div_hold <= DivResetCycles;
    else if (ndiv_written) div_hold <= DivResetCycles;
    else if (div_hold != 3'd0) div_hold <= div_hold - 3'd1;
  end

  assign calibrating = (state == Calibration);
  assign track       = (state == Tracking);
  assign lock_enable = (state == Lock) || (state == Calibration) || (state == Tracking) || (state == LowPower);

  always_comb begin
    bias_en  = (state != Reset);
    ring_en  = (state != Reset) && (state != Bias);
    pfd_en   = lock_enable;
    vhold_en = (state == Reset) || (state == Bias) || (state == BandSearch);
    qen      = !((state == LowPower) && (sleep == Asleep));
    div_rst  = (state == Reset) || (state == Bias) || (div_hold != 3'd0);
  end

endmodule
