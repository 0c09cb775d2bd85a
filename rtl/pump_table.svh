// -----------------------------------------------------------------------------
// pump_table.svh   pump code of each ring band
// -----------------------------------------------------------------------------
// Placeholder table with code 7 for every band. tools/pump_table.py replaces
// it with codes from the ring bench at tt, one band to a line.

function automatic logic [4:0] pump_code(input logic [3:0] ring_band);
  case (ring_band)
    4'd0    : pump_code = 5'd7;
    4'd1    : pump_code = 5'd7;
    4'd2    : pump_code = 5'd7;
    4'd3    : pump_code = 5'd7;
    4'd4    : pump_code = 5'd7;
    4'd5    : pump_code = 5'd7;
    4'd6    : pump_code = 5'd7;
    4'd7    : pump_code = 5'd7;
    4'd8    : pump_code = 5'd7;
    4'd9    : pump_code = 5'd7;
    4'd10   : pump_code = 5'd7;
    4'd11   : pump_code = 5'd7;
    4'd12   : pump_code = 5'd7;
    4'd13   : pump_code = 5'd7;
    4'd14   : pump_code = 5'd7;
    4'd15   : pump_code = 5'd7;
  endcase
endfunction
