module kunqgen_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       start,
  input  logic [8:0] length,
  output logic       busy,
  output logic       done,
  output logic [9:0] count
);

  typedef enum logic [1:0] {Idle, Open, Close} phase_t;

  phase_t     phase;
  logic       gate_request;
  logic       gate;
  logic [8:0] timer;
  logic       seen;
  logic       ack_meta;
  logic       ack;
  logic       gate_meta;
  logic       gate_div;
  logic [9:0] div_count;

  assign busy = (phase != Idle);

  // window edges on ref's falling edge, away from the div edges of a locked loop
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gate <= 1'b0;
    else        gate <= gate_request;
  end

  // div domain: count while the synchronised gate is high, clear just before it opens
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_div  <= 1'b0;
      div_count <= 10'd0;
    end else begin
      gate_meta <= gate;
      gate_div  <= gate_meta;
      if (gate_meta && !gate_div)             div_count <= 10'd0;
      else if (gate_div && div_count != 10'h3ff) div_count <= div_count + 10'd1;
    end
  end

  // gate returned to ref as the acknowledge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta <= 1'b0;
      ack      <= 1'b0;
    end else begin
      ack_meta <= gate_div;
      ack      <= ack_meta;
    end
  end

  // div_count is read only once the acknowledge has fallen, so it is static then.
  // A div that never answers (ring off, counters in reset) reads as zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      gate_request <= 1'b0;
      timer        <= 9'd0;
      seen         <= 1'b0;
      done         <= 1'b0;
      count        <= 10'd0;
    end else begin
      done <= 1'b0;
      case (phase)
        Idle: begin
          if (start) begin
            gate_request <= 1'b1;
            timer        <= length - 9'd1;
            seen         <= 1'b0;
            phase        <= Open;
          end
        end
        Open: begin
          if (ack) seen <= 1'b1;
          if (timer == 9'd0) begin
            gate_request <= 1'b0;
            timer        <= 9'd15;
            phase        <= Close;
          end else begin
            timer <= timer - 9'd1;
          end
        end
        Close: begin
          if (ack) seen <= 1'b1;
          if ((timer < 9'd13) && !ack) begin
            count <= seen ? div_count : 10'd0;
            done  <= 1'b1;
            phase <= Idle;
          end else if (timer == 9'd0) begin
            count <= 10'd0;
            done  <= 1'b1;
            phase <= Idle;
          end else begin
            timer <= timer - 9'd1;
          end
        end
        default: phase <= Idle;
      endcase
    end
  end

endmodule
