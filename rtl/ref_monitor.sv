// -----------------------------------------------------------------------------
// ref_monitor.sv   reference-loss detector in the fb domain
// -----------------------------------------------------------------------------

module ref_monitor #(
  parameter int LOSS_EDGES = 4,
  parameter int REF_WIDTH  = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic lost
);

  localparam int MISS_WIDTH = $clog2(LOSS_EDGES + 1);
  localparam logic [MISS_WIDTH-1:0] LAST_MISS = MISS_WIDTH'(LOSS_EDGES - 1);

  logic [REF_WIDTH-1:0]  ref_count;
  logic [REF_WIDTH-1:0]  ref_count_next;
  logic [REF_WIDTH-1:0]  ref_gray;
  logic [REF_WIDTH-1:0]  ref_gray_fb;
  logic [REF_WIDTH-1:0]  ref_gray_seen;
  logic                  primed;
  logic [MISS_WIDTH-1:0] misses;

  // ---------------------------------------------------------------------------
  // Reference edge count
  // ---------------------------------------------------------------------------
  // A Gray count rather than a toggle, because during the band search fb can
  // run at a third of the reference and a toggle would alias to no change.
  // Launched on the falling edge so that, in lock, it changes half a period
  // away from the fb edge that samples it.
  assign ref_count_next = ref_count + 1'b1;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Missed reference edges, counted on fb
  // ---------------------------------------------------------------------------
  sync2 #(.WIDTH(REF_WIDTH)) u_ref_sync (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (ref_gray),
    .q     (ref_gray_fb)
  );

  // The first fb edge after reset only takes a sample, so a count that was
  // already running is not taken for a stopped one.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_gray_seen <= '0;
      primed        <= 1'b0;
      misses        <= '0;
      lost          <= 1'b0;
    end else begin
      ref_gray_seen <= ref_gray_fb;
      primed        <= 1'b1;
      if (!primed || ref_gray_fb != ref_gray_seen) begin
        misses <= '0;
        lost   <= 1'b0;
      end else if (!lost) begin
        misses <= misses + 1'b1;
        lost   <= (misses == LAST_MISS);
      end
    end
  end

endmodule
