// -----------------------------------------------------------------------------
// model_div.sv   divide-by-N feedback divider with fixed delay t_div
// -----------------------------------------------------------------------------

module model_div
  import model_pkg::*;
(
  input  logic       tick,
  input  real        t_now,
  input  logic [4:0] ratio,
  input  logic       vco_rise,
  input  real        t_vco_rise,
  input  logic       preload,
  output logic       fb,
  output logic       rise,
  output real        t_rise,
  output logic       fall,
  output real        t_fall,
  output logic       fb_mid,
  output logic       mid_rise,
  output real        t_mid_rise,
  output logic       mid_fall,
  output real        t_mid_fall
);

  real        t_div;
  real        t_mid_delay;
  int         count;
  logic       pulse_open;
  real        pending_rise;
  real        pending_fall;
  real        pending_mid_rise;
  real        pending_mid_fall;
  logic [3:0] prescale;
  int         divide_by;

  initial begin
    t_div        = model_param("t_div", 0);
    t_mid_delay  = model_param("t_mid_delay", 0);
    count        = 0;
    pulse_open   = 1'b0;
    pending_rise = NONE;
    pending_fall = NONE;
    fb           = 1'b0;
    pending_mid_rise = NONE;
    pending_mid_fall = NONE;
    fb_mid           = 1'b0;
  end

  // N = 2P + S with P = ratio[3:1] (000 counts as 8) and S = ratio[0],
  // as in the cell, so ratio[4] is not decoded
  assign prescale  = ratio[3:1] == 3'd0 ? 4'd8 : {1'b0, ratio[3:1]};
  assign divide_by = 2 * int'(prescale) + int'(ratio[0]);

  assign rise   = due(pending_rise, t_now);
  assign t_rise = pending_rise;
  assign fall   = due(pending_fall, t_now);
  assign t_fall = pending_fall;

  assign mid_rise   = due(pending_mid_rise, t_now);
  assign t_mid_rise = pending_mid_rise;
  assign mid_fall   = due(pending_mid_fall, t_now);
  assign t_mid_fall = pending_mid_fall;

  // fb rises t_div after every Nth VCO edge and falls one VCO period later.
  // fb_mid marks the second half of the period for the detector's miss
  // flag: it rises at the mid-count, N/2 VCO edges after fb, and falls
  // t_mid_delay after the next fb edge, as the cell's and2 of the
  // registered mid-count and fb's complement gives it.
  always @(edge tick) begin
    if (rise) begin
      pending_rise <= NONE;
      fb           <= 1'b1;
    end
    if (fall) begin
      pending_fall <= NONE;
      fb           <= 1'b0;
    end
    if (mid_rise) begin
      pending_mid_rise <= NONE;
      fb_mid           <= 1'b1;
    end
    if (mid_fall) begin
      pending_mid_fall <= NONE;
      fb_mid           <= 1'b0;
    end

    if (preload) begin
      count      <= 0;
      pulse_open <= 1'b0;
    end else if (vco_rise) begin
      if (pulse_open) begin
        pending_fall     <= t_vco_rise + t_div;
        pulse_open       <= 1'b0;
      end
      if (count + 1 >= divide_by) begin
        count        <= 0;
        pending_rise <= t_vco_rise + t_div;
        pulse_open   <= 1'b1;
        pending_mid_fall <= t_vco_rise + t_div + t_mid_delay;
      end else begin
        count <= count + 1;
      end
      if (count + 1 == divide_by / 2) pending_mid_rise <= t_vco_rise + t_div;
    end
  end

endmodule
