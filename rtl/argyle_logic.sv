// -----------------------------------------------------------------------------
// argyle_logic.sv   PLL control logic top
// -----------------------------------------------------------------------------

module argyle_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        ready,
  input  logic        early,
  input  logic        late,
  input  logic        mode_ok,
  input  logic        dcd_out,
  output logic [4:0]  ratio,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [5:0]  trim,
  output logic        pump_en,
  output logic        vc_preset,
  output logic        ring_en,
  output logic        ring_rst,
  output logic        miss_arm,
  output logic        swap,
  output logic        clk_ready
);

  // ---------------------------------------------------------------------------
  // Counts, in reference cycles unless named otherwise
  // ---------------------------------------------------------------------------
  localparam int HOLD_CYCLES         = 32;
  localparam int MODE_CYCLES         = 8;
  localparam int RESTART_HOLD_CYCLES = 8;
  localparam int SETTLE_CYCLES       = 16;
  localparam int WINDOW_COARSE       = 64;
  localparam int WINDOW_FINE         = 128;
  localparam int BAND_FAIL_PCT       = 14;
  localparam int LOCK_CYCLES         = 24;
  localparam int LOL_CYCLES          = 2;
  localparam int REF_LOSS_EDGES      = 4;     // fb edges
  localparam int OUT_OF_LOCK_CYCLES  = 240;
  localparam int RESTART_LIMIT       = 3;     // restarts
  localparam int TRIM_CYCLES         = 16;
  localparam int FB_COUNT_WIDTH      = 10;    // bits

  logic                      ref_rst_n;
  logic                      fb_rst_n;
  logic                      lock_rst_n;
  logic                      ref_present;
  logic                      ref_lost_fb;
  logic                      ref_lost_ref;
  logic [FB_COUNT_WIDTH-1:0] fb_gray;
  logic [FB_COUNT_WIDTH-1:0] fb_gray_ref;
  logic                      early_ref;
  logic                      late_ref;
  logic                      mode_ok_ref;
  logic                      duty_high_ref;

  logic                      run_enable;
  logic                      restart;
  logic                      auto_band;
  logic                      auto_duty;
  logic [4:0]                ratio_setting;
  logic [3:0]                band_setting;
  logic [4:0]                pump_setting;
  logic                      pump_override;
  logic [5:0]                duty_setting;

  logic                      blocks_clear;
  logic                      search_start;
  logic                      search_done;
  logic                      search_fail;
  logic [3:0]                search_band;
  logic                      trim_start;
  logic                      trim_done;
  logic                      duty_fail;
  logic [4:0]                trim_code;
  logic [4:0]                table_code;
  logic                      auto_band_run;
  logic                      auto_duty_run;
  logic                      busy;
  logic                      loop_pump_en;
  logic                      locked;
  logic                      lol_set;
  logic                      mode_fault;
  logic                      band_fail;
  logic                      lock_fail;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------
  reset_sync u_ref_reset (
    .clk    (ref_clk),
    .arst_n (rst_n),
    .rst_n  (ref_rst_n)
  );

  // The fb domain is held while the ring is, so its counters never start
  // from a stale sample when the ring is released.
  reset_sync u_fb_reset (
    .clk    (fb),
    .arst_n (rst_n && !ring_rst),
    .rst_n  (fb_rst_n)
  );

  // Loss of reference clears the lock detector at once, because ref_clk
  // itself is stopped. The release is synchronous to the returning reference.
  reset_sync u_lock_reset (
    .clk    (ref_clk),
    .arst_n (rst_n && !ref_lost_fb),
    .rst_n  (lock_rst_n)
  );

  // The same loss for the sequencer and the status, taken as data
  reset_sync u_loss_reset (
    .clk    (ref_clk),
    .arst_n (rst_n && !ref_lost_fb),
    .rst_n  (ref_present)
  );

  // ---------------------------------------------------------------------------
  // fb domain
  // ---------------------------------------------------------------------------
  gray_counter #(
    .WIDTH (FB_COUNT_WIDTH)
  ) u_fb_counter (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .gray  (fb_gray)
  );

  ref_monitor #(
    .LOSS_EDGES (REF_LOSS_EDGES)
  ) u_ref_monitor (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb        (fb),
    .fb_rst_n  (fb_rst_n),
    .lost      (ref_lost_fb)
  );

  // ---------------------------------------------------------------------------
  // Crossings into ref_clk
  // ---------------------------------------------------------------------------
  sync2 #(.WIDTH(FB_COUNT_WIDTH)) u_fb_count_sync (
    .clk (ref_clk), .rst_n (ref_rst_n), .d (fb_gray), .q (fb_gray_ref)
  );

  // One flop, not two. ref_present falls only while ref_clk is stopped, or at
  // worst as it restarts, and stays low for at least two edges after the
  // return, so the first edge samples it settled. A second stage would let
  // the search or the trim finish on a count that the outage spoiled before
  // the sequencer sees the loss.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_lost_ref <= 1'b0;
    else            ref_lost_ref <= !ref_present;
  end

  sync2 u_early_sync (
    .clk (ref_clk), .rst_n (ref_rst_n), .d (early), .q (early_ref)
  );

  sync2 u_late_sync (
    .clk (ref_clk), .rst_n (ref_rst_n), .d (late), .q (late_ref)
  );

  sync2 u_mode_sync (
    .clk (ref_clk), .rst_n (ref_rst_n), .d (mode_ok), .q (mode_ok_ref)
  );

  sync2 u_duty_sync (
    .clk (ref_clk), .rst_n (ref_rst_n), .d (dcd_out), .q (duty_high_ref)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  regs u_regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .sel           (sel),
    .enable        (enable),
    .write         (write),
    .addr          (addr),
    .wdata         (wdata),
    .rdata         (rdata),
    .ready         (ready),
    .run_enable    (run_enable),
    .auto_band     (auto_band),
    .auto_duty     (auto_duty),
    .restart       (restart),
    .ratio_setting (ratio_setting),
    .ratio         (ratio),
    .band_setting  (band_setting),
    .pump_setting  (pump_setting),
    .pump_override (pump_override),
    .duty_setting  (duty_setting),
    .band          (band),
    .icp           (icp),
    .trim          (trim),
    .locked        (locked),
    .lol_set       (lol_set),
    .band_fail     (band_fail),
    .duty_fail     (duty_fail),
    .ref_lost_set  (ref_lost_ref),
    .mode_fault    (mode_fault),
    .lock_fail     (lock_fail),
    .busy          (busy),
    .clk_ready     (clk_ready)
  );

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  sequencer #(
    .HOLD_CYCLES         (HOLD_CYCLES),
    .MODE_CYCLES         (MODE_CYCLES),
    .RESTART_HOLD_CYCLES (RESTART_HOLD_CYCLES),
    .OUT_OF_LOCK_CYCLES  (OUT_OF_LOCK_CYCLES),
    .RESTART_LIMIT       (RESTART_LIMIT)
  ) u_sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .run_enable    (run_enable),
    .restart       (restart),
    .auto_band     (auto_band),
    .auto_duty     (auto_duty),
    .ratio_setting (ratio_setting),
    .mode_ok       (mode_ok_ref),
    .ref_lost      (ref_lost_ref),
    .locked        (locked),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .trim_done     (trim_done),
    .blocks_clear  (blocks_clear),
    .search_start  (search_start),
    .trim_start    (trim_start),
    .ratio         (ratio),
    .auto_band_run (auto_band_run),
    .auto_duty_run (auto_duty_run),
    .ring_rst      (ring_rst),
    .ring_en       (ring_en),
    .vc_preset     (vc_preset),
    .pump_en       (loop_pump_en),
    .busy          (busy),
    .mode_fault    (mode_fault),
    .band_fail     (band_fail),
    .lock_fail     (lock_fail)
  );

  band_search #(
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .WINDOW_COARSE (WINDOW_COARSE),
    .WINDOW_FINE   (WINDOW_FINE),
    .BAND_FAIL_PCT (BAND_FAIL_PCT),
    .COUNT_WIDTH   (FB_COUNT_WIDTH)
  ) u_band_search (
    .clk     (ref_clk),
    .rst_n   (ref_rst_n),
    .clear   (blocks_clear),
    .start   (search_start),
    .fb_gray (fb_gray_ref),
    .band    (search_band),
    .done    (search_done),
    .fail    (search_fail)
  );

  lock_detect #(
    .LOCK_CYCLES (LOCK_CYCLES),
    .LOL_CYCLES  (LOL_CYCLES)
  ) u_lock_detect (
    .clk     (ref_clk),
    .rst_n   (lock_rst_n),
    .enable  (loop_pump_en),
    .early   (early_ref),
    .late    (late_ref),
    .locked  (locked),
    .lol_set (lol_set)
  );

  duty_trim #(
    .TRIM_CYCLES (TRIM_CYCLES)
  ) u_duty_trim (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .clear     (blocks_clear),
    .start     (trim_start),
    .duty_high (duty_high_ref),
    .code      (trim_code),
    .swap      (swap),
    .done      (trim_done),
    .fail      (duty_fail)
  );

  pump_table u_pump_table (
    .band (band),
    .code (table_code)
  );

  // ---------------------------------------------------------------------------
  // Values in use
  // ---------------------------------------------------------------------------
  assign band      = auto_band_run ? search_band : band_setting;
  assign icp       = pump_override ? pump_setting : table_code;
  assign trim      = auto_duty_run ? {ratio <= 5'd11, trim_code} : duty_setting;
  // The missing-reference flag stays armed through an outage, while the
  // reference-loss clear has already dropped locked.
  assign miss_arm  = locked || ref_lost_fb;
  assign clk_ready = locked && !busy;

  // The loss turns the pump off in every state without waiting for ref_clk,
  // which is stopped. Both inputs are flop outputs, so pump_en moves once per
  // edge of either clock. Edges of both clocks at one instant can leave a
  // runt of about a gate delay, which the pump turns into a few fC, well
  // under a millivolt on the filter.
  assign pump_en   = loop_pump_en && !ref_lost_fb;

endmodule
