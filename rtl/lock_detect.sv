// -----------------------------------------------------------------------------
// lock_detect.sv   lock and loss-of-lock from the window samples
// -----------------------------------------------------------------------------

module lock_detect #(
  parameter int LOCK_CYCLES = 24,
  parameter int LOL_CYCLES  = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic early,
  input  logic late,
  output logic locked,
  output logic lol_set
);

  localparam int CLEAN_WIDTH = $clog2(LOCK_CYCLES);
  localparam int SLIP_WIDTH  = $clog2(LOL_CYCLES) > 0 ? $clog2(LOL_CYCLES) : 1;
  localparam logic [CLEAN_WIDTH-1:0] LAST_CLEAN = CLEAN_WIDTH'(LOCK_CYCLES - 1);
  localparam logic [SLIP_WIDTH-1:0]  LAST_SLIP  = SLIP_WIDTH'(LOL_CYCLES - 1);

  logic                   outside;
  logic [CLEAN_WIDTH-1:0] clean_count;
  logic [SLIP_WIDTH-1:0]  slip_count;

  assign outside = early || late;

  // Decoded rather than registered, so the sticky lol is set on the same edge
  // as locked falls and the loss of lock is reported a cycle sooner.
  assign lol_set = enable && locked && outside && (slip_count == LAST_SLIP);

  // rst_n also carries the reference-loss clear, so locked and the count
  // fall while ref_clk is stopped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      clean_count <= '0;
      slip_count  <= '0;
    end else begin
      if (!enable) begin
        locked      <= 1'b0;
        clean_count <= '0;
        slip_count  <= '0;
      end else if (!locked) begin
        slip_count <= '0;
        if (outside) begin
          clean_count <= '0;
        end else if (clean_count == LAST_CLEAN) begin
          locked      <= 1'b1;
          clean_count <= '0;
        end else begin
          clean_count <= clean_count + 1'b1;
        end
      end else begin
        if (!outside) begin
          slip_count <= '0;
        end else if (slip_count == LAST_SLIP) begin
          locked     <= 1'b0;
          slip_count <= '0;
        end else begin
          slip_count <= slip_count + 1'b1;
        end
      end
    end
  end

endmodule
