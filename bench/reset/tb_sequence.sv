// -----------------------------------------------------------------------------
// tb_sequence.sv   directed sequence tests of argyle_logic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sequence;

  localparam real REF_HALF    = 10.0;
  localparam int  MAX_CYCLES  = 4000;
  localparam real OUTAGE_NS   = 2000.0;
  localparam int  PUMP_EDGES  = 5;        // fb edges from the loss to pump off
  localparam int  CYCLE_LIMIT = 200000;

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] RATIO  = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] PUMP   = 3'd3;
  localparam logic [2:0] DUTY   = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] ID     = 3'd6;

  // STATUS bits
  localparam int LOCKED     = 0;
  localparam int LOL        = 1;
  localparam int BAND_FAIL  = 2;
  localparam int DUTY_FAIL  = 3;
  localparam int REF_LOST   = 4;
  localparam int MODE_FAULT = 5;
  localparam int LOCK_FAIL  = 6;
  localparam int BUSY       = 7;
  localparam int BAD_RATIO  = 8;
  localparam int CLK_READY  = 9;

  // sequencer states
  localparam int S_HOLD   = 1;
  localparam int S_MODE   = 2;
  localparam int S_SEARCH = 3;
  localparam int S_CLOSE  = 4;
  localparam int S_TRIM   = 5;
  localparam int S_RUN    = 6;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        fb;
  logic        sel = 1'b0, enable = 1'b0, write = 1'b0;
  logic [2:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic        ready;
  logic        early, late, mode_ok, dcd_out;
  logic [4:0]  ratio;
  logic [3:0]  band;
  logic [4:0]  icp;
  logic [5:0]  trim;
  logic        pump_en, vc_preset, ring_en, ring_rst, miss_arm, swap, clk_ready;

  bit          ref_running = 1'b1;
  int          checks      = 0;
  int          failures    = 0;
  int          ring_resets = 0;
  int          swap_seen   = 0;

  // ---------------------------------------------------------------------------
  // Design and stand-in ring
  // ---------------------------------------------------------------------------
  argyle_logic dut (.*);

  ring_stub ring (
    .ref_clk, .ring_en, .ring_rst, .vc_preset, .pump_en, .band, .ratio, .trim, .swap,
    .fb, .early, .late, .mode_ok, .dcd_out
  );

  always begin
    #(REF_HALF);
    if (ref_running) ref_clk = !ref_clk;
  end

  int          hold_length = 0;
  int          hold_log [8];
  int          holds       = 0;

  always @(posedge ring_rst) ring_resets++;
  always @(posedge swap)     swap_seen++;

  // fb edges while the reference is stopped, and the last one after which
  // the pump was still enabled
  int          outage_edges  = 0;
  int          pump_on_edges = 0;

  always @(posedge fb) begin
    if (!ref_running) begin
      outage_edges++;
      #0.05;
      if (pump_en) pump_on_edges = outage_edges;
    end
  end

  // most lock restarts counted since the last clear
  int          restarts_seen = 0;

  always @(posedge ref_clk) begin
    if (dut.u_sequencer.lock_restarts > restarts_seen) restarts_seen = dut.u_sequencer.lock_restarts;
  end

  // ring hold lengths in reference cycles
  always @(posedge ref_clk) begin
    if (ring_rst) begin
      hold_length++;
    end else if (hold_length > 0) begin
      if (holds < 8) hold_log[holds] = hold_length;
      holds++;
      hold_length = 0;
    end
  end

  // ---------------------------------------------------------------------------
  // Bus and checks
  // ---------------------------------------------------------------------------
  task automatic bus_write(input logic [2:0] a, input logic [15:0] d);
    @(posedge ref_clk);
    sel <= 1'b1; enable <= 1'b0; write <= 1'b1; addr <= a; wdata <= d;
    @(posedge ref_clk);
    enable <= 1'b1;
    @(posedge ref_clk);
    sel <= 1'b0; enable <= 1'b0; write <= 1'b0;
  endtask

  task automatic bus_read(input logic [2:0] a, output logic [15:0] d);
    @(posedge ref_clk);
    sel <= 1'b1; enable <= 1'b0; write <= 1'b0; addr <= a;
    @(posedge ref_clk);
    enable <= 1'b1;
    @(negedge ref_clk);
    d = rdata;
    @(posedge ref_clk);
    sel <= 1'b0; enable <= 1'b0;
  endtask

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("  FAILED  %s", what);
    end else begin
      $display("  ok      %s", what);
    end
  endtask

  task automatic wait_idle(output int cycles);
    cycles = 0;
    do begin
      @(posedge ref_clk);
      cycles++;
    end while ((dut.busy || dut.blocks_clear) && cycles < MAX_CYCLES);
  endtask

  task automatic wait_locked(output int cycles);
    cycles = 0;
    do begin
      @(posedge ref_clk);
      cycles++;
    end while (!dut.locked && cycles < MAX_CYCLES);
  endtask

  function automatic int nearest_band(input int n);
    real best, error;
    nearest_band = 0;
    best = 1.0e12;
    for (int b = 0; b < 16; b++) begin
      error = ring.band_mid(b) * ring.scale - n * 50.0e6;
      if (error < 0) error = -error;
      if (error < best) begin
        best = error;
        nearest_band = b;
      end
    end
  endfunction

  task automatic run_to_lock(input int n, input string name);
    int          cycles;
    logic [15:0] status;
    wait_idle(cycles);
    bus_read(STATUS, status);
    $display("  info    %s: N = %0d, band %0d, trim %0d/%0d, icp %0d, %0d cycles (%.2f us)",
             name, n, band, trim[5], trim[4:0], icp, cycles, cycles * 2 * REF_HALF / 1000.0);
    check($sformatf("%s band is the nearest (%0d)", name, nearest_band(n)), band == nearest_band(n));
    check($sformatf("%s locked and clock ready", name),
          status[LOCKED] && status[CLK_READY] && !status[BUSY] && clk_ready && miss_arm);
    check($sformatf("%s no failure flag", name),
          !status[BAND_FAIL] && !status[DUTY_FAIL] && !status[MODE_FAULT] && !status[LOCK_FAIL]);
    check($sformatf("%s trim 11, range bit %0d", name, n <= 11), trim == {n <= 11, 5'd11});
    check($sformatf("%s loop closed", name), pump_en && !vc_preset && ring_en && !ring_rst);
    check($sformatf("%s ratio %0d in use", name, n), ratio == n[4:0]);
    check($sformatf("%s within 40 us", name), cycles * 2 * REF_HALF < 40000.0);
  endtask

  task automatic restart_with(input logic [15:0] ctrl);
    ring_resets = 0;
    swap_seen   = 0;
    holds       = 0;
    bus_write(CTRL, ctrl | 16'h0018);
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic wait_state(input int state);
    int cycles;
    cycles = 0;
    while (dut.u_sequencer.state != state && cycles < MAX_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // Stops the reference after an edge, with ref_clk held at that level, while
  // the stand-in ring runs on.
  task automatic outage(input bit high, input real length, input string name);
    if (high) @(posedge ref_clk);
    else      @(negedge ref_clk);
    #1;
    outage_edges  = 0;
    pump_on_edges = 0;
    ref_running   = 1'b0;
    #(length);
    check($sformatf("%s: pump off within %0d fb edges (on after %0d of %0d)",
                    name, PUMP_EDGES, pump_on_edges, outage_edges),
          (ring_rst || outage_edges > PUMP_EDGES) && pump_on_edges < PUMP_EDGES && !pump_en);
    ref_running = 1'b1;
  endtask

  // Runs an outage once the sequencer has spent a number of cycles in a
  // state, then checks the run that follows the return.
  task automatic outage_in(input int state, input int delay, input bit high, input bit auto_band,
                           input int n, input real length, input string name);
    int          cycles;
    int          resets;
    int          expected;
    int          at_state;
    logic [15:0] status;
    string       label;

    restart_with(auto_band ? 16'h0007 : 16'h0005);
    restarts_seen = 0;
    wait_state(state);
    repeat (delay) @(posedge ref_clk);
    resets   = ring_resets;
    at_state = dut.u_sequencer.state;
    expected = (at_state == S_HOLD || at_state == S_RUN) ? 0 : 1;
    label    = $sformatf("%s (state %0d), reference stopped %s", name, at_state, high ? "high" : "low");
    outage(high, length, label);
    wait_idle(cycles);
    if (at_state == S_RUN) wait_locked(cycles);
    bus_read(STATUS, status);
    check($sformatf("%s: ready after the return", label),
          status[LOCKED] && status[CLK_READY] && !status[BUSY] && clk_ready);
    check($sformatf("%s: %0d ring reset on the return", label, ring_resets - resets),
          ring_resets - resets == expected);
    check($sformatf("%s: no band_fail, lock_fail or mode_fault", label),
          !status[BAND_FAIL] && !status[LOCK_FAIL] && !status[MODE_FAULT]);
    check($sformatf("%s: no lock restart counted", label), restarts_seen == 0);
    check($sformatf("%s: band %0d and ratio %0d in use", label, band, ratio),
          band == (auto_band ? nearest_band(n) : 4'(dut.u_regs.band_setting)) && ratio == n[4:0]);

    // The ring is held in the hold, so fb is still and no loss is seen.
    if (at_state == S_HOLD) begin
      check($sformatf("%s: ref_lost clear, no fb edge while the ring is held", label),
            !status[REF_LOST] && outage_edges == 0);
    end else begin
      check($sformatf("%s: ref_lost set after the return", label), status[REF_LOST]);
      repeat (20) @(posedge ref_clk);
      bus_read(STATUS, status);
      check($sformatf("%s: ref_lost held until clear_status", label), status[REF_LOST]);
    end
    bus_write(CTRL, auto_band ? 16'h0017 : 16'h0015);
    bus_read(STATUS, status);
    check($sformatf("%s: clear_status clears ref_lost", label), !status[REF_LOST]);
  endtask

  // ---------------------------------------------------------------------------
  // Tests
  // ---------------------------------------------------------------------------
  initial begin
    int          cycles;
    logic [15:0] value;

    rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    rst_n <= 1'b1;

    // reset to ready, then every ratio
    bus_read(ID, value);
    check("ID reads A61C", value == 16'hA61C);
    run_to_lock(16, "reset");
    check("both trim passes ran", swap_seen == 1);

    for (int n = 15; n >= 8; n--) begin
      bus_write(RATIO, n[15:0]);
      restart_with(16'h0007);
      run_to_lock(n, "restart");
      check($sformatf("restart holds the ring %0d cycles", hold_log[0]),
            holds == 1 && hold_log[0] == 32);
    end

    // refused ratios
    bus_write(RATIO, 16'd17);
    bus_read(RATIO, value);
    check("ratio 17 refused", value == 16'd8);
    bus_read(STATUS, value);
    check("ratio 17 sets bad_ratio", value[BAD_RATIO]);
    bus_write(CTRL, 16'h0017);
    bus_read(STATUS, value);
    check("clear_status clears bad_ratio", !value[BAD_RATIO]);
    bus_write(RATIO, 16'd7);
    bus_read(STATUS, value);
    check("ratio 7 refused", value[BAD_RATIO] && ratio == 5'd8);
    bus_write(RATIO, 16'h0110);
    bus_read(RATIO, value);
    check("ratio with stray upper bits refused", value == 16'd8);
    bus_write(CTRL, 16'h0017);
    restart_with(16'h0007);
    run_to_lock(8, "restart after refused ratios");

    // loss of lock, relock without restart
    ring_resets = 0;
    @(posedge ref_clk);
    #1;
    ring.disturb = 1'b1;
    cycles = 0;
    do begin
      @(posedge ref_clk);
      #1;
      cycles++;
    end while (dut.locked && cycles < 20);
    check($sformatf("locked falls and lol is set on edge %0d after early rises", cycles),
          cycles == 4 && dut.u_regs.lol);
    repeat (4) @(posedge ref_clk);
    ring.disturb = 1'b0;
    bus_read(STATUS, value);
    check("lol set and locked cleared", value[LOL] && !value[LOCKED]);
    wait_locked(cycles);
    check($sformatf("relock after lol in %0d cycles, no restart", cycles),
          dut.locked && ring_resets == 0);
    bus_write(CTRL, 16'h0017);
    bus_read(STATUS, value);
    check("clear_status clears lol", !value[LOL]);

    // reference lost for 5 us
    ring_resets = 0;
    @(posedge ref_clk);
    #1;
    ref_running = 1'b0;
    #1000;
    check("locked and clk_ready fall, miss_arm holds, while the reference is stopped",
          miss_arm && !clk_ready && !dut.locked);
    #4000;
    ring.upset();
    ref_running = 1'b1;
    bus_read(STATUS, value);
    check("first read after the outage: ref_lost 1, locked 0", value[REF_LOST] && !value[LOCKED]);
    wait_locked(cycles);
    check($sformatf("relock after the outage in %0d cycles, no ring restart", cycles),
          dut.locked && ring_resets == 0);
    bus_read(STATUS, value);
    check("ref_lost stays set", value[REF_LOST]);
    bus_write(CTRL, 16'h0017);
    bus_read(STATUS, value);
    check("clear_status clears ref_lost", !value[REF_LOST]);

    // split mode
    ring.split = 1'b1;
    restart_with(16'h0007);
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("split mode: mode_fault after %0d ring resets", ring_resets),
          value[MODE_FAULT] && !value[LOCKED] && !value[BUSY] && ring_resets == 4);
    check($sformatf("split mode holds of %0d, %0d, %0d and %0d cycles",
                    hold_log[0], hold_log[1], hold_log[2], hold_log[3]),
          holds == 4 && hold_log[0] == 32 && hold_log[1] == 8 && hold_log[2] == 8 && hold_log[3] == 8);
    ring.split = 1'b0;

    // no band reaches the target
    ring.scale = 0.6;
    bus_write(RATIO, 16'd16);
    restart_with(16'h0007);
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("slow ring: band_fail on band %0d, pump off, ring running", band),
          value[BAND_FAIL] && !value[BUSY] && !pump_en && vc_preset && ring_en && !ring_rst
          && band == 4'd0);
    ring.scale = 1.0;

    // fixed band out of reach
    bus_write(BAND, 16'd15);
    restart_with(16'h0005);
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("fixed band 15 at N = 16: lock_fail with %0d ring reset", ring_resets),
          value[LOCK_FAIL] && !value[BUSY] && !value[LOCKED] && ring_resets == 1 && band == 4'd15);

    // automatic band that never locks
    ring.stuck = 1'b1;
    restart_with(16'h0007);
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("never in the window: lock_fail after %0d ring resets", ring_resets),
          value[LOCK_FAIL] && !value[BUSY] && ring_resets == 4);
    ring.stuck = 1'b0;

    // fixed band, fixed duty and pump override
    bus_write(BAND, 16'd2);
    bus_write(DUTY, 16'h0025);
    bus_write(PUMP, 16'h8013);
    restart_with(16'h0001);
    wait_idle(cycles);
    check("fixed band, duty and pump code in use, no trim pass",
          dut.locked && band == 4'd2 && trim == 6'h25 && icp == 5'd19 && swap_seen == 0);
    bus_read(PUMP, value);
    check("PUMP reads the override", value == 16'h8013);
    bus_write(PUMP, 16'h0000);

    // duty out of the trim range
    ring.duty_ideal = 40.0;
    restart_with(16'h0007);
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("duty beyond range: duty_fail at code %0d", trim[4:0]),
          value[DUTY_FAIL] && trim[4:0] == 5'd31 && value[LOCKED]);
    ring.duty_ideal = 11.0;

    // ratio written while locked
    bus_write(RATIO, 16'd8);
    bus_read(RATIO, value);
    check($sformatf("ratio 8 written while locked at 16: RATIO reads %0d, divider at %0d", value, ratio),
          value == 16'd16 && ratio == 5'd16 && dut.locked);
    ring_resets = 0;
    ring.disturb = 1'b1;
    cycles = 0;
    while (ring_resets == 0 && cycles < MAX_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    ring.disturb = 1'b0;
    check($sformatf("live out-of-lock restarts the ring after %0d cycles", cycles),
          ring_resets == 1 && cycles > 240 && cycles < 260);
    restarts_seen = 0;
    wait_state(S_SEARCH);
    repeat (100) @(posedge ref_clk);
    outage(1'b1, OUTAGE_NS, "outage in the search after the automatic restart");
    wait_idle(cycles);
    bus_read(RATIO, value);
    check($sformatf("after both automatic restarts: divider at %0d, RATIO reads %0d", ratio, value),
          dut.locked && clk_ready && ratio == 5'd16 && value == 16'd16 && band == nearest_band(16));
    check($sformatf("one lock restart counted (%0d), none for the outage", restarts_seen),
          restarts_seen == 1);
    bus_write(CTRL, 16'h0017);
    restart_with(16'h0007);
    bus_read(RATIO, value);
    check($sformatf("software start takes the waiting ratio: RATIO reads %0d", value), value == 16'd8);
    run_to_lock(8, "ratio taken at the software start");

    // reference outages
    bus_write(RATIO, 16'd16);
    outage_in(S_HOLD,    10,  1'b1, 1'b1, 16, OUTAGE_NS, "outage in the hold");
    outage_in(S_HOLD,    10,  1'b0, 1'b1, 16, OUTAGE_NS, "outage in the hold");
    outage_in(S_MODE,    3,   1'b1, 1'b1, 16, OUTAGE_NS, "outage in the mode check");
    outage_in(S_MODE,    3,   1'b0, 1'b1, 16, OUTAGE_NS, "outage in the mode check");
    outage_in(S_HOLD,    96,  1'b1, 1'b1, 16, OUTAGE_NS, "outage 100 cycles after start");
    outage_in(S_HOLD,    96,  1'b0, 1'b1, 16, OUTAGE_NS, "outage 100 cycles after start");
    outage_in(S_HOLD,    346, 1'b1, 1'b1, 16, OUTAGE_NS, "outage 350 cycles after start");
    outage_in(S_HOLD,    346, 1'b0, 1'b1, 16, OUTAGE_NS, "outage 350 cycles after start");
    outage_in(S_SEARCH,  450, 1'b1, 1'b1, 16, OUTAGE_NS, "outage in the last search step");
    outage_in(S_CLOSE,   10,  1'b1, 1'b1, 16, OUTAGE_NS, "outage in lock detection");
    outage_in(S_CLOSE,   10,  1'b0, 1'b1, 16, OUTAGE_NS, "outage in lock detection");
    outage_in(S_CLOSE,   10,  1'b0, 1'b0, 16, OUTAGE_NS, "outage in lock detection, fixed band");
    outage_in(S_TRIM,    100, 1'b1, 1'b1, 16, OUTAGE_NS, "outage in the trim");
    outage_in(S_TRIM,    100, 1'b0, 1'b1, 16, OUTAGE_NS, "outage in the trim");
    outage_in(S_RUN,     50,  1'b1, 1'b1, 16, OUTAGE_NS, "outage while locked");
    outage_in(S_RUN,     50,  1'b0, 1'b1, 16, OUTAGE_NS, "outage while locked");
    outage_in(S_SEARCH,  60,  1'b1, 1'b1, 16, 150.0,     "outage of 150 ns in the search");
    outage_in(S_SEARCH,  60,  1'b0, 1'b1, 16, 150.0,     "outage of 150 ns in the search");
    outage_in(S_SEARCH,  60,  1'b0, 1'b1, 16, 20000.0,   "outage of 20 us in the search");

    // four outages in one run, each in the search
    restart_with(16'h0007);
    restarts_seen = 0;
    for (int i = 0; i < 4; i++) begin
      wait_state(S_SEARCH);
      repeat (100) @(posedge ref_clk);
      outage(i[0], OUTAGE_NS, $sformatf("outage %0d of four in the search", i + 1));
    end
    wait_idle(cycles);
    bus_read(STATUS, value);
    check($sformatf("four outages in the search: ready after %0d ring resets", ring_resets),
          value[LOCKED] && value[CLK_READY] && !value[BUSY] && ring_resets == 5);
    check("four outages in the search: no band_fail or lock_fail, no lock restart counted",
          !value[BAND_FAIL] && !value[LOCK_FAIL] && restarts_seen == 0);
    bus_write(CTRL, 16'h0017);

    // outage while the loop relocks
    ring_resets = 0;
    ring.disturb = 1'b1;
    wait (!dut.locked);
    ring.disturb = 1'b0;
    repeat (2) @(posedge ref_clk);
    outage(1'b0, OUTAGE_NS, "outage while relocking");
    wait_locked(cycles);
    bus_read(STATUS, value);
    check($sformatf("outage while relocking: relock in %0d cycles, no ring reset", cycles),
          value[LOCKED] && value[CLK_READY] && ring_resets == 0 && value[REF_LOST]);
    bus_write(CTRL, 16'h0017);

    // ratio waits for a restart
    bus_write(RATIO, 16'd12);
    repeat (4) @(posedge ref_clk);
    check("new ratio not in use before a restart", ratio == 5'd16);

    // disable and enable
    bus_write(CTRL, 16'h0000);
    repeat (4) @(posedge ref_clk);
    check("disabled: ring held, not busy", ring_rst && !ring_en && !pump_en && !dut.busy);
    holds = 0;
    bus_write(CTRL, 16'h0007);
    repeat (4) @(posedge ref_clk);
    run_to_lock(12, "enable");

    $display("sequence testbench: %0d checks, %0d failed", checks, failures);
    $finish;
  end

  // cycle limit
  initial begin
    repeat (CYCLE_LIMIT) @(posedge ref_clk);
    $display("sequence testbench: cycle limit reached");
    $fatal(1);
  end

endmodule
