// -----------------------------------------------------------------------------
// model_checks.sv   assertions on ring mode, lock and release
// -----------------------------------------------------------------------------

module model_checks
  import model_pkg::*;
(
  input  logic tick,
  input  real  t_now,
  input  logic rst_n,
  input  logic running,
  input  logic primary,
  input  logic force_split,
  input  logic pump_en,
  input  logic ring_rst,
  input  real  vctrl,
  input  logic locked,
  input  logic disturbed,
  input  logic error_valid,
  input  real  error,
  input  real  window_trim,
  output int   releases
);

  localparam real WINDOW_LOW  = 0.45;
  localparam real WINDOW_HIGH = 1.25;
  localparam int  MAX_STARTS  = 4;

  real  t_window_early;
  real  t_window_late;
  logic running_q;
  logic ring_rst_q;
  logic split_closed;
  logic split_closed_q;

  initial begin
    t_window_early = model_param("t_window_early", 0);
    t_window_late  = model_param("t_window_late", 0);
    running_q      = 1'b0;
    ring_rst_q     = 1'b1;
    split_closed_q = 1'b0;
    releases       = 0;
  end

  assign split_closed = running && !primary && pump_en;

  always @(edge tick) begin
    running_q      <= running;
    ring_rst_q     <= ring_rst;
    split_closed_q <= split_closed;

    // release from the snapshot
    if (rst_n && running && !running_q) begin
      releases <= releases + 1;
      assert (primary || force_split)
        else model_check_failed("ring released in a mode other than its primary", t_now);
      assert (!force_split || releases < MAX_STARTS)
        else model_check_failed("ring released again after three restarts in the split mode", t_now);
    end

    // the loop is never closed on a wrong mode
    assert (!rst_n || !split_closed || split_closed_q)
      else model_check_failed("pump enabled while the ring runs in the split mode", t_now);

    // hold released only inside the control window
    if (rst_n && ring_rst_q && !ring_rst)
      assert (vctrl >= WINDOW_LOW && vctrl <= WINDOW_HIGH)
        else model_check_failed($sformatf("ring_rst fell with vctrl at %.3f V", vctrl), t_now);

    // once locked, the phase error stays inside the window
    if (rst_n && error_valid && locked && !disturbed)
      assert (error <= t_window_late - window_trim && error >= window_trim - t_window_early)
        else model_check_failed($sformatf("phase error %.1f ps outside the window while locked",
                                          error * 1e12), t_now);
  end

endmodule
