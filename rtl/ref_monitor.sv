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

  localparam int CODE_WIDTH = 2 * REF_WIDTH;
  localparam int MISS_WIDTH = $clog2(LOSS_EDGES);
  localparam logic [MISS_WIDTH-1:0] LAST_MISS = MISS_WIDTH'(LOSS_EDGES - 2);

  logic [REF_WIDTH-1:0]  rise_count;
  logic [REF_WIDTH-1:0]  rise_next;
  logic [REF_WIDTH-1:0]  rise_gray;
  logic [REF_WIDTH-1:0]  fall_count;
  logic [REF_WIDTH-1:0]  fall_next;
  logic [REF_WIDTH-1:0]  fall_gray;
  logic [CODE_WIDTH-1:0] ref_code;
  logic [CODE_WIDTH-1:0] code_first;
  logic [CODE_WIDTH-1:0] code_second;
  logic [1:0]            primed;
  logic [MISS_WIDTH-1:0] misses;

  // ---------------------------------------------------------------------------
  // Reference edge counts
  // ---------------------------------------------------------------------------
  // Gray counts rather than toggles, because during the band search fb can
  // run at a third of the reference and a toggle would alias to no change.
  // One count on each edge, so a reference stopped high or low is seen from
  // its last edge. Each edge moves one bit of the joined code.
  assign rise_next = rise_count + 1'b1;
  assign fall_next = fall_count + 1'b1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end
  end

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end
  end

  assign ref_code = {rise_gray, fall_gray};

  // ---------------------------------------------------------------------------
  // Missed reference edges, counted on fb
  // ---------------------------------------------------------------------------
  // The compare reads the first sampling stage, so a reference edge is seen
  // one fb edge sooner and lost rises on the fourth fb edge with no
  // reference edge. The first stage still has all of an fb period but the
  // compare to settle (6 ns at the fastest fb). Three empty intervals are
  // enough, because reference edges are at most half a period apart and
  // three fb periods are longer than that at every band and ratio. The first
  // two fb edges after reset only fill the stages, so a count that was
  // already running is not taken for a stopped one.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      code_first  <= '0;
      code_second <= '0;
      primed      <= '0;
      misses      <= '0;
      lost        <= 1'b0;
    end else begin
      code_first  <= ref_code;
      code_second <= code_first;
      primed      <= {primed[0], 1'b1};
      if (!primed[1] || code_first != code_second) begin
        misses <= '0;
        lost   <= 1'b0;
      end else if (!lost) begin
        misses <= misses + 1'b1;
        lost   <= (misses == LAST_MISS);
      end
    end
  end

endmodule
