// -----------------------------------------------------------------------------
// model_duty.sv   output duty trim and duty-cycle detector
// -----------------------------------------------------------------------------

module model_duty
  import model_pkg::*;
(
  input  logic       tick,
  input  logic [5:0] trim,
  input  logic       running,
  input  real        duty_error,
  output real        duty,
  output logic       dcd_out
);

  real duty_untrimmed;
  real trim_step;
  real trim_step_low;
  real dcd_offset;

  initial begin
    duty_untrimmed = model_param("duty_untrimmed", 0);
    trim_step      = model_param("trim_step", 0);
    trim_step_low  = model_param("trim_step_low", 0);
    dcd_offset     = model_param("dcd_offset", 0);
    dcd_out        = 1'b0;
  end

  // duty = duty_untrimmed + (code - 16) step, step chosen by trim[5]
  assign duty = duty_untrimmed + duty_error
              + real'(int'(trim[4:0]) - 16) * (trim[5] ? trim_step_low : trim_step);

  // The detector senses duty + dcd_offset (the bench's sensed minus real
  // duty, the mean of its two chopper states) and decides high above 50 %,
  // so it flips at a real duty of 50 - dcd_offset.
  always @(edge tick)
    if (running) dcd_out <= duty + dcd_offset > 50.0;

endmodule
