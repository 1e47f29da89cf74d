module kunqgen_lockdetect (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic div,
  input  logic lockwin,
  output logic locked,
  output logic lost
);

  localparam logic [8:0] ShortWindow = 9'd16;
  localparam logic [8:0] LongWindow  = 9'd256;
  localparam logic [4:0] Quiet       = 5'd16;

  logic       lockwin_fall;
  logic [4:0] quiet;
  logic [2:0] flagged;
  logic [2:0] good_windows;
  logic       count_start;
  logic       count_busy;
  logic       count_done;
  logic [9:0] count;
  logic       window_live;
  logic       window_long;

  kunqgen_counter counter (
    .clk    (clk),
    .rst_n  (rst_n),
    .div    (div),
    .start  (count_start),
    .length (locked ? LongWindow : ShortWindow),
    .busy   (count_busy),
    .done   (count_done),
    .count  (count)
  );

  // lockwin is captured on ref's falling edge, half a cycle after the detector samples it
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) lockwin_fall <= 1'b0;
    else        lockwin_fall <= lockwin;
  end

  // flag history
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= 5'd0;
      flagged <= 3'd0;
    end else if (!enable) begin
      quiet   <= 5'd0;
      flagged <= 3'd0;
    end else if (lockwin_fall) begin
      quiet <= 5'd0;
      if (flagged != 3'd4) flagged <= flagged + 3'd1;
    end else begin
      if (quiet != Quiet) quiet <= quiet + 5'd1;
      flagged <= 3'd0;
    end
  end

  // windows run back to back. A window that was started before the last disable is discarded.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked       <= 1'b0;
      lost         <= 1'b0;
      good_windows <= 3'd0;
      count_start  <= 1'b0;
      window_live  <= 1'b0;
      window_long  <= 1'b0;
    end else begin
      count_start <= 1'b0;
      lost        <= 1'b0;
      if (!enable) begin
        locked       <= 1'b0;
        good_windows <= 3'd0;
        window_live  <= 1'b0;
      end else begin
        if (!count_busy && !count_start && !window_live) begin
          count_start <= 1'b1;
          window_live <= 1'b1;
          window_long <= locked;
        end

        if (count_done && window_live) begin
          window_live <= 1'b0;
          if (locked && window_long) begin
            if (count != {1'b0, LongWindow}) begin
              locked <= 1'b0;
              lost   <= 1'b1;
            end
          end else if (!locked) begin
            if (count == {1'b0, ShortWindow}) begin
              if (good_windows != 3'd4) good_windows <= good_windows + 3'd1;
              if ((good_windows >= 3'd3) && (quiet == Quiet)) locked <= 1'b1;
            end else begin
              good_windows <= 3'd0;
            end
          end
        end

        if (locked && flagged == 3'd3 && lockwin_fall) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
      end
    end
  end

endmodule
