// -----------------------------------------------------------------------------
// ring_stub.sv   crude ring, divider and detectors for logic tests
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ring_stub (
  input  logic       ref_clk,
  input  logic       ring_en,
  input  logic       ring_rst,
  input  logic       vc_preset,
  input  logic       pump_en,
  input  logic [3:0] band,
  input  logic [4:0] ratio,
  input  logic [5:0] trim,
  input  logic       swap,
  output logic       fb,
  output logic       early,
  output logic       late,
  output logic       mode_ok,
  output logic       dcd_out
);

  // ---------------------------------------------------------------------------
  // Knobs set by the testbench
  // ---------------------------------------------------------------------------
  real    scale      = 1.0;    // every band's frequency
  bit     split      = 1'b0;   // ring in the split mode
  bit     stuck      = 1'b0;   // never reaches the window
  bit     disturb    = 1'b0;   // early forced high
  real    duty_ideal = 11.0;   // trim code of 50 % duty
  int     settle     = 40;     // reference cycles before the window is met

  localparam real F_REF       = 50.0e6;
  localparam real F_TOP       = 880.0e6;
  localparam real BAND_STEP   = 0.955;
  localparam real REACH       = 0.15;
  localparam real SPLIT_RATIO = 1.4;
  localparam real DCD_OFFSET  = 0.6;     // trim codes

  real f_ring;
  real f_mid;
  real f_target;
  bit  reachable;
  int  settle_left;
  bit  running;

  function automatic real band_mid(input int b);
    band_mid = F_TOP * (BAND_STEP ** b);
  endfunction

  // ---------------------------------------------------------------------------
  // Frequency
  // ---------------------------------------------------------------------------
  assign running = ring_en && !ring_rst;

  always @* begin
    f_mid     = band_mid(band) * scale * (split ? SPLIT_RATIO : 1.0);
    f_target  = ratio * F_REF;
    reachable = !split && !stuck
                && f_target >= f_mid * (1.0 - REACH) && f_target <= f_mid * (1.0 + REACH);
    // With the pump off and the preset open, vctrl and the frequency hold.
    if (vc_preset)              f_ring = f_mid;
    else if (!pump_en)          f_ring = f_ring;
    else if (reachable)         f_ring = f_target;
    else if (f_target > f_mid)  f_ring = f_mid * (1.0 + REACH);
    else                        f_ring = f_mid * (1.0 - REACH);
  end

  initial fb = 1'b0;

  always begin
    if (running) begin
      #(0.5e9 * ratio / f_ring);
      fb = running ? !fb : 1'b0;
    end else begin
      fb = 1'b0;
      @(posedge running);
    end
  end

  // ---------------------------------------------------------------------------
  // Lock window, mode and duty detectors
  // ---------------------------------------------------------------------------
  always @(posedge ref_clk) begin
    if (!pump_en)             settle_left <= settle;
    else if (settle_left > 0) settle_left <= settle_left - 1;
  end

  // Restart the settling, as after a reference outage.
  task automatic upset();
    settle_left = settle;
  endtask

  assign early   = disturb || (pump_en && (settle_left > 0 ? settle_left[0] : !reachable));
  assign late    = 1'b0;
  assign mode_ok = !split;
  assign dcd_out = (real'(trim[4:0]) - duty_ideal + (swap ? -DCD_OFFSET : DCD_OFFSET)) > 0.0;

endmodule
