// -----------------------------------------------------------------------------
// model_refrx.sv   reference receiver, a fixed delay t_refrx
// -----------------------------------------------------------------------------

module model_refrx
  import model_pkg::*;
(
  input  logic tick,
  input  real  t_now,
  input  logic in_rise,
  input  real  t_in_rise,
  input  logic in_fall,
  input  real  t_in_fall,
  output logic ref_clk,
  output logic rise,
  output real  t_rise,
  output logic fall,
  output real  t_fall
);

  real t_refrx;
  real pending_rise;
  real pending_fall;

  initial begin
    t_refrx      = model_param("t_refrx", 0);
    pending_rise = NONE;
    pending_fall = NONE;
    ref_clk      = 1'b0;
  end

  assign rise   = due(pending_rise, t_now);
  assign t_rise = pending_rise;
  assign fall   = due(pending_fall, t_now);
  assign t_fall = pending_fall;

  always @(edge tick) begin
    if (rise) begin
      pending_rise <= NONE;
      ref_clk      <= 1'b1;
    end
    if (fall) begin
      pending_fall <= NONE;
      ref_clk      <= 1'b0;
    end
    if (in_rise) pending_rise <= t_in_rise + t_refrx;
    if (in_fall) pending_fall <= t_in_fall + t_refrx;
  end

endmodule
