// -----------------------------------------------------------------------------
// duty_trim.sv   chopped successive-approximation duty trim
// -----------------------------------------------------------------------------

module duty_trim #(
  parameter int TRIM_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       duty_high,
  output logic [4:0] code,
  output logic       swap,
  output logic       done,
  output logic       fail
);

  localparam int TIMER_WIDTH = $clog2(TRIM_CYCLES);
  localparam logic [TIMER_WIDTH-1:0] DECIDE_TIME = TIMER_WIDTH'(TRIM_CYCLES - 1);
  localparam logic [4:0]             MID_CODE    = 5'd16;

  logic                   active;
  logic [2:0]             bit_index;
  logic [TIMER_WIDTH-1:0] timer;
  logic [4:0]             first_code;
  logic [4:0]             decided;
  logic [5:0]             code_sum;
  logic [4:0]             final_code;

  assign decided    = duty_high ? code & ~(5'd1 << bit_index) : code;
  assign code_sum   = {1'b0, first_code} + {1'b0, decided};
  assign final_code = code_sum[5:1] + {4'd0, code_sum[0]};

  // The first pass runs with swap low and the second with swap high. Their
  // rounded mean cancels the detector's offset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active     <= 1'b0;
      bit_index  <= 3'd4;
      timer      <= '0;
      first_code <= MID_CODE;
      code       <= MID_CODE;
      swap       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear || start) begin
        active    <= start;
        bit_index <= 3'd4;
        timer     <= '0;
        code      <= MID_CODE;
        swap      <= 1'b0;
        fail      <= 1'b0;
      end else if (active) begin
        timer <= timer + 1'b1;

        if (timer == DECIDE_TIME) begin
          timer <= '0;
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            code      <= decided | (5'd1 << (bit_index - 3'd1));
          end else if (!swap) begin
            first_code <= decided;
            bit_index  <= 3'd4;
            code       <= MID_CODE;
            swap       <= 1'b1;
          end else begin
            code   <= final_code;
            swap   <= 1'b0;
            active <= 1'b0;
            done   <= 1'b1;
            fail   <= (final_code == 5'd0) || (final_code == 5'd31);
          end
        end
      end
    end
  end

endmodule
