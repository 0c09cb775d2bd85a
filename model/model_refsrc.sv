// -----------------------------------------------------------------------------
// model_refsrc.sv   50 MHz reference source with outage and phase step
// -----------------------------------------------------------------------------

module model_refsrc
  import model_pkg::*;
(
  input  logic tick,
  input  real  t_now,
  input  real  h,
  input  logic enable,
  input  logic stop_high,
  input  real  advance,
  output logic rise,
  output real  t_rise,
  output logic fall,
  output real  t_fall
);

  real     period;
  longint  rise_index;
  longint  fall_index;
  logic    level;
  real     t_next_rise;
  real     t_next_fall;

  initial begin
    period     = 1.0 / model_param("f_ref", 0);
    rise_index = 1;
    fall_index = 1;
    level      = 1'b0;
  end

  // Edges sit on a fixed grid k T, moved earlier by advance. A reference
  // stopped low drops rising edges, so it stays low after its next fall. One
  // stopped high drops falling edges, so it stays high after its next rise.
  // Once enabled again the grid resumes with the first edge that changes the
  // level.
  always_comb begin
    t_next_rise = real'(rise_index) * period - advance;
    t_next_fall = real'(fall_index) * period + 0.5 * period - advance;
    rise   = !level && (enable || stop_high) && t_next_rise <= t_now;
    t_rise = t_next_rise > t_now - h ? t_next_rise : t_now - h;
    fall   = level && (enable || !stop_high) && t_next_fall <= t_now;
    t_fall = t_next_fall > t_now - h ? t_next_fall : t_now - h;
  end

  always @(edge tick) begin
    if (t_next_rise <= t_now) rise_index <= rise_index + 1;
    if (t_next_fall <= t_now) fall_index <= fall_index + 1;
    if (rise)      level <= 1'b1;
    else if (fall) level <= 1'b0;
  end

endmodule
