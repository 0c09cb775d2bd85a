// -----------------------------------------------------------------------------
// band_search.sv   ring band search by fb edge counts
// -----------------------------------------------------------------------------

module band_search #(
  parameter int SETTLE_CYCLES = 16,
  parameter int WINDOW_COARSE = 64,
  parameter int WINDOW_FINE   = 128,
  parameter int BAND_FAIL_PCT = 14,
  parameter int COUNT_WIDTH   = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   clear,
  input  logic                   start,
  input  logic [COUNT_WIDTH-1:0] fb_gray,
  output logic [3:0]             band,
  output logic                   done,
  output logic                   fail
);

  localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES + WINDOW_FINE);
  localparam int FAIL_COUNTS = (WINDOW_FINE * BAND_FAIL_PCT + 50) / 100;

  localparam logic [3:0]             FIRST_BAND  = 4'd8;
  localparam logic [TIMER_WIDTH-1:0] MARK_TIME   = TIMER_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] COARSE_END  = TIMER_WIDTH'(SETTLE_CYCLES - 1 + WINDOW_COARSE);
  localparam logic [TIMER_WIDTH-1:0] FINE_END    = TIMER_WIDTH'(SETTLE_CYCLES - 1 + WINDOW_FINE);
  localparam logic [COUNT_WIDTH-1:0] COARSE_SIZE = COUNT_WIDTH'(WINDOW_COARSE);
  localparam logic [COUNT_WIDTH-1:0] FINE_SIZE   = COUNT_WIDTH'(WINDOW_FINE);
  localparam logic [COUNT_WIDTH-1:0] FAIL_LIMIT  = COUNT_WIDTH'(FAIL_COUNTS);

  logic                   active;
  logic [2:0]             step;
  logic [TIMER_WIDTH-1:0] timer;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic [COUNT_WIDTH-1:0] mark;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] window;
  logic [COUNT_WIDTH-1:0] error;
  logic                   fast;
  logic                   fine;
  logic                   window_end;
  logic [3:0]             fine_band;
  logic [COUNT_WIDTH-1:0] fine_error;
  logic [3:0]             other_band;
  logic                   no_other;
  logic [3:0]             chosen_band;
  logic [COUNT_WIDTH-1:0] chosen_error;

  // ---------------------------------------------------------------------------
  // Count of the current window
  // ---------------------------------------------------------------------------
  always_comb begin
    for (int i = 0; i < COUNT_WIDTH; i++) fb_count[i] = ^(fb_gray >> i);
  end

  assign fine       = (step >= 3'd3);
  assign window     = fine ? FINE_SIZE : COARSE_SIZE;
  assign window_end = active && (timer == (fine ? FINE_END : COARSE_END));
  assign count      = fb_count - mark;
  assign fast       = (count > window);
  assign error      = fast ? count - window : window - count;

  // ---------------------------------------------------------------------------
  // Final bracket
  // ---------------------------------------------------------------------------
  assign other_band = fast ? band + 4'd1 : band - 4'd1;
  assign no_other   = fast ? (band == 4'd15) : (band == 4'd0);

  always_comb begin
    chosen_band  = band;
    chosen_error = error;
    if (step == 3'd4 && error >= fine_error) begin
      chosen_band  = fine_band;
      chosen_error = fine_error;
    end
  end

  // ---------------------------------------------------------------------------
  // Search steps
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active     <= 1'b0;
      step       <= '0;
      timer      <= '0;
      mark       <= '0;
      band       <= FIRST_BAND;
      fine_band  <= FIRST_BAND;
      fine_error <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear || start) begin
        active <= start;
        step   <= '0;
        timer  <= '0;
        band   <= FIRST_BAND;
        fail   <= 1'b0;
      end else if (active) begin
        timer <= timer + 1'b1;
        if (timer == MARK_TIME) mark <= fb_count;

        if (window_end) begin
          timer <= '0;
          step  <= step + 3'd1;

          case (step)
            3'd0, 3'd1, 3'd2: begin
              band <= fast ? band + (4'd4 >> step) : band - (4'd4 >> step);
            end

            3'd3: begin
              fine_band  <= band;
              fine_error <= error;
              if (no_other) begin
                active <= 1'b0;
                done   <= 1'b1;
                fail   <= (error > FAIL_LIMIT);
              end else begin
                band <= other_band;
              end
            end

            default: begin
              band   <= chosen_band;
              active <= 1'b0;
              done   <= 1'b1;
              fail   <= (chosen_error > FAIL_LIMIT);
            end
          endcase
        end
      end
    end
  end

endmodule
