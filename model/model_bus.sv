// -----------------------------------------------------------------------------
// model_bus.sv   register bus port for software through DPI
// -----------------------------------------------------------------------------

module model_bus (
  // bus from the harness ports
  input  logic        port_sel,
  input  logic        port_enable,
  input  logic        port_write,
  input  logic [2:0]  port_addr,
  input  logic [15:0] port_wdata,

  // bus to and from the logic
  output logic        sel,
  output logic        enable,
  output logic        write,
  output logic [2:0]  addr,
  output logic [15:0] wdata,
  input  logic [15:0] rdata,
  input  logic        ready
);

  logic        soft_sel;
  logic        soft_enable;
  logic        soft_write;
  logic [2:0]  soft_addr;
  logic [15:0] soft_wdata;
  logic        silent;

  initial begin
    soft_sel    = 1'b0;
    soft_enable = 1'b0;
    soft_write  = 1'b0;
    soft_addr   = 3'd0;
    soft_wdata  = 16'd0;
    silent      = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Calls from software
  // ---------------------------------------------------------------------------
  export "DPI-C" function argyle_bus_drive;
  export "DPI-C" function argyle_bus_sample;
  export "DPI-C" function argyle_bus_silence;

  function void argyle_bus_drive(input bit sel_in, input bit enable_in, input bit write_in,
                                 input int addr_in, input int wdata_in);
    soft_sel    = sel_in;
    soft_enable = enable_in;
    soft_write  = write_in;
    soft_addr   = addr_in[2:0];
    soft_wdata  = wdata_in[15:0];
  endfunction

  function void argyle_bus_sample(output int rdata_out, output bit ready_out);
    rdata_out = {16'd0, rdata};
    ready_out = ready && !silent;
  endfunction

  // The interconnect stops answering: software's accesses no longer reach
  // the logic and ready is withheld from them. The logic is untouched.
  function void argyle_bus_silence(input bit on);
    silent = on;
  endfunction

  // ---------------------------------------------------------------------------
  // Bus to the logic
  // ---------------------------------------------------------------------------
  // Software owns the bus while its select is high, the harness otherwise.
  logic soft_owns;

  assign soft_owns = soft_sel && !silent;
  assign sel       = soft_owns ? 1'b1        : port_sel;
  assign enable    = soft_owns ? soft_enable : port_enable;
  assign write     = soft_owns ? soft_write  : port_write;
  assign addr      = soft_owns ? soft_addr   : port_addr;
  assign wdata     = soft_owns ? soft_wdata  : port_wdata;

endmodule
