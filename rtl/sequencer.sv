// -----------------------------------------------------------------------------
// sequencer.sv   start-up, mode check, loop closing and restarts
// -----------------------------------------------------------------------------

module sequencer #(
  parameter int HOLD_CYCLES         = 32,
  parameter int MODE_CYCLES         = 8,
  parameter int RESTART_HOLD_CYCLES = 8,
  parameter int OUT_OF_LOCK_CYCLES  = 240,
  parameter int RESTART_LIMIT       = 3
) (
  input  logic       clk,
  input  logic       rst_n,

  // settings
  input  logic       run_enable,
  input  logic       restart,
  input  logic       auto_band,
  input  logic       auto_duty,
  input  logic [4:0] ratio_setting,

  // block status
  input  logic       mode_ok,
  input  logic       ref_lost,
  input  logic       locked,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       trim_done,

  // block control
  output logic       blocks_clear,
  output logic       search_start,
  output logic       trim_start,
  output logic [4:0] ratio,
  output logic       auto_band_run,
  output logic       auto_duty_run,

  // ring and loop
  output logic       ring_rst,
  output logic       ring_en,
  output logic       vc_preset,
  output logic       pump_en,
  output logic       busy,

  // failures
  output logic       mode_fault,
  output logic       band_fail,
  output logic       lock_fail
);

  localparam int TIMER_WIDTH   = $clog2(HOLD_CYCLES);
  localparam int OOL_WIDTH     = $clog2(OUT_OF_LOCK_CYCLES + 1);
  localparam int RESTART_WIDTH = $clog2(RESTART_LIMIT + 1);

  localparam logic [TIMER_WIDTH-1:0]   HOLD_LAST    = TIMER_WIDTH'(HOLD_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0]   REHOLD_LAST  = TIMER_WIDTH'(RESTART_HOLD_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0]   MODE_LAST    = TIMER_WIDTH'(MODE_CYCLES - 1);
  localparam logic [OOL_WIDTH-1:0]     OOL_LIMIT    = OOL_WIDTH'(OUT_OF_LOCK_CYCLES);
  localparam logic [RESTART_WIDTH-1:0] RESTART_MAX  = RESTART_WIDTH'(RESTART_LIMIT);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    HOLD   = 3'd1,
    MODE   = 3'd2,
    SEARCH = 3'd3,
    CLOSE  = 3'd4,
    TRIM   = 3'd5,
    RUN    = 3'd6,
    STOP   = 3'd7
  } state_t;

  state_t                   state;
  state_t                   state_next;
  logic [TIMER_WIDTH-1:0]   timer;
  logic                     short_hold;
  logic [RESTART_WIDTH-1:0] mode_restarts;
  logic [RESTART_WIDTH-1:0] lock_restarts;
  logic [OOL_WIDTH-1:0]     ool_count;

  logic                     loop_closed;
  logic                     starting;
  logic                     user_start;
  logic                     outage_restart;
  logic                     hold_end;
  logic                     mode_end;
  logic                     ool_timeout;
  logic                     lock_give_up;
  logic                     lock_restart;
  logic                     begin_run;
  logic                     steady;
  logic                     mode_retry;

  // ---------------------------------------------------------------------------
  // Events
  // ---------------------------------------------------------------------------
  assign loop_closed    = (state == CLOSE) || (state == TRIM) || (state == RUN);
  assign starting       = (state == HOLD) || (state == MODE) || (state == SEARCH)
                          || (state == CLOSE) || (state == TRIM);
  assign user_start     = run_enable && (restart || state == OFF);
  assign hold_end       = (state == HOLD) && (timer == (short_hold ? REHOLD_LAST : HOLD_LAST));
  assign mode_end       = (state == MODE) && (timer == MODE_LAST);

  // The search and trim timers stop with the reference while the ring runs
  // on, so a loss before the end of the trim starts the run again.
  assign outage_restart = run_enable && starting && ref_lost && !user_start;

  assign ool_timeout    = loop_closed && !locked && (ool_count == OOL_LIMIT) && !outage_restart;
  assign lock_give_up   = ool_timeout && (lock_restarts == RESTART_MAX || !auto_band_run);
  assign lock_restart   = ool_timeout && !lock_give_up;
  assign begin_run      = user_start || lock_restart || outage_restart;
  assign steady         = run_enable && !begin_run;
  assign mode_retry     = steady && mode_end && !mode_ok && (mode_restarts != RESTART_MAX);

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    state_next = state;

    if (!run_enable) begin
      state_next = OFF;
    end else if (begin_run) begin
      state_next = HOLD;
    end else if (lock_give_up) begin
      state_next = STOP;
    end else begin
      case (state)
        HOLD: begin
          if (hold_end) state_next = MODE;
        end

        MODE: begin
          if (mode_end && mode_ok && auto_band_run) state_next = SEARCH;
          else if (mode_end && mode_ok)             state_next = CLOSE;
          else if (mode_retry)                      state_next = HOLD;
          else if (mode_end)                        state_next = STOP;
        end

        SEARCH: begin
          if (search_done && search_fail) state_next = STOP;
          else if (search_done)           state_next = CLOSE;
        end

        CLOSE: begin
          if (locked && auto_duty_run) state_next = TRIM;
          else if (locked)             state_next = RUN;
        end

        TRIM: begin
          if (trim_done) state_next = RUN;
        end

        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // State, counters and flags
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= HOLD;
      timer         <= '0;
      short_hold    <= 1'b0;
      mode_restarts <= '0;
      lock_restarts <= '0;
      ool_count     <= '0;
      ratio         <= 5'd16;
      auto_band_run <= 1'b1;
      auto_duty_run <= 1'b1;
      mode_fault    <= 1'b0;
      band_fail     <= 1'b0;
      lock_fail     <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != state || begin_run) timer <= '0;
      else if (state == HOLD || state == MODE) timer <= timer + 1'b1;

      // out-of-lock time
      if (loop_closed && !locked && !ool_timeout) ool_count <= ool_count + 1'b1;
      else                                        ool_count <= '0;

      if (loop_closed && locked) lock_restarts <= '0;

      // new run
      if (begin_run) begin
        short_hold    <= 1'b0;
        mode_restarts <= '0;
        mode_fault    <= 1'b0;
        band_fail     <= 1'b0;
        lock_fail     <= 1'b0;
      end

      // Settings are taken only at a software start. Automatic restarts keep
      // the ratio and modes in use.
      if (user_start) begin
        ratio         <= ratio_setting;
        auto_band_run <= auto_band;
        auto_duty_run <= auto_duty;
        lock_restarts <= '0;
      end

      if (lock_restart) lock_restarts <= lock_restarts + 1'b1;

      // failures
      if (mode_retry) begin
        short_hold    <= 1'b1;
        mode_restarts <= mode_restarts + 1'b1;
      end
      if (steady && mode_end && !mode_ok && !mode_retry)         mode_fault <= 1'b1;
      if (steady && state == SEARCH && search_done && search_fail) band_fail <= 1'b1;
      if (steady && lock_give_up)                                 lock_fail  <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Registered controls
  // ---------------------------------------------------------------------------
  // Taken from state_next so that every control is a flop and changes on the
  // same edge as the state. ring_rst also resets the fb domain.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ring_rst     <= 1'b1;
      ring_en      <= 1'b0;
      vc_preset    <= 1'b1;
      pump_en      <= 1'b0;
      busy         <= 1'b1;
      blocks_clear <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
    end else begin
      ring_rst     <= (state_next == HOLD) || (state_next == OFF);
      ring_en      <= (state_next != HOLD) && (state_next != OFF);
      vc_preset    <= (state_next != CLOSE) && (state_next != TRIM) && (state_next != RUN);
      pump_en      <= (state_next == CLOSE) || (state_next == TRIM) || (state_next == RUN);
      busy         <= (state_next != OFF) && (state_next != RUN) && (state_next != STOP);
      blocks_clear <= (state_next == OFF) || begin_run;
      search_start <= (state_next == SEARCH) && (state != SEARCH);
      trim_start   <= (state_next == TRIM) && (state != TRIM);
    end
  end

endmodule
