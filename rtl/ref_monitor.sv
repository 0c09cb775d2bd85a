// -----------------------------------------------------------------------------
// ref_monitor.sv   reference-loss detector in the fb domain
// -----------------------------------------------------------------------------

module ref_monitor #(
  parameter int LOSS_EDGES = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic lost
);

  localparam int MISS_WIDTH = $clog2(LOSS_EDGES + 1);
  localparam logic [MISS_WIDTH-1:0] LAST_MISS = MISS_WIDTH'(LOSS_EDGES - 1);

  logic                  ref_toggle;
  logic                  toggle_fb;
  logic                  toggle_seen;
  logic [MISS_WIDTH-1:0] misses;

  // ---------------------------------------------------------------------------
  // Reference toggle
  // ---------------------------------------------------------------------------
  // Launched on the falling edge so that, in lock, it changes half a period
  // away from the fb edge that samples it.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= !ref_toggle;
  end

  // ---------------------------------------------------------------------------
  // Missed reference edges, counted on fb
  // ---------------------------------------------------------------------------
  sync2 u_toggle_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (ref_toggle),
    .q     (toggle_fb)
  );

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_seen <= 1'b0;
      misses      <= '0;
      lost        <= 1'b0;
    end else begin
      toggle_seen <= toggle_fb;
      if (toggle_fb != toggle_seen) begin
        misses <= '0;
        lost   <= 1'b0;
      end else if (!lost) begin
        misses <= misses + 1'b1;
        lost   <= (misses == LAST_MISS);
      end
    end
  end

endmodule
