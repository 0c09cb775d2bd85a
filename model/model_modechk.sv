// -----------------------------------------------------------------------------
// model_modechk.sv   ring mode check, sampled on each ring edge
// -----------------------------------------------------------------------------

module model_modechk (
  input  logic tick,
  input  logic vco_rise,
  input  logic primary,
  output logic mode_ok
);

  initial mode_ok = 1'b0;

  always @(edge tick)
    if (vco_rise) mode_ok <= primary;

endmodule
