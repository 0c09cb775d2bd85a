// -----------------------------------------------------------------------------
// pump_table.sv   pump code by ring band
// -----------------------------------------------------------------------------

module pump_table (
  input  logic [3:0] band,
  output logic [4:0] code
);

`include "pump_table.svh"

  assign code = pump_code(band);

endmodule
