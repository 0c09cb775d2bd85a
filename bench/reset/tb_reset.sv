// -----------------------------------------------------------------------------
// tb_reset.sv   unknown outputs of argyle_logic after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  localparam real REF_HALF     = 10.0;
  localparam real FB_HALF      = 9.65;     // asynchronous to the reference
  localparam int  RESET_CYCLES = 8;
  localparam int  PORT_BITS    = 44;
  localparam int  SEARCH_WAIT  = 300;      // cycles after release, in the band search
  localparam int  CYCLE_LIMIT  = 2000;

  // The variants share the clock and the bus. The driven one sees known values
  // on every input. The floating one sees x on the asynchronous inputs and on
  // fb, as the held ring and the analog detectors give no defined level
  // during reset and the hold that follows.
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        sel     = 1'b0;
  logic        enable  = 1'b0;
  logic        write   = 1'b0;
  logic [2:0]  addr    = 3'd0;
  logic [15:0] wdata   = 16'd0;

  logic        fb_driven = 1'b0;
  logic        fb_floating;
  logic        async_floating;

  logic [PORT_BITS-1:0] ports [2];
  int                   unknown [2];
  int                   checked [2];
  bit                   fb_running = 1'b0;

  // ---------------------------------------------------------------------------
  // Variants
  // ---------------------------------------------------------------------------
  genvar v;

  for (v = 0; v < 2; v++) begin : variant_dut
    logic [15:0] rdata;
    logic        ready;
    logic [4:0]  ratio;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic [5:0]  trim;
    logic        pump_en, vc_preset, ring_en, ring_rst, miss_arm, swap, clk_ready;

    argyle_logic dut (
      .ref_clk   (ref_clk),
      .rst_n     (rst_n),
      .fb        (v == 0 ? fb_driven : fb_floating),
      .sel       (sel),
      .enable    (enable),
      .write     (write),
      .addr      (addr),
      .wdata     (wdata),
      .rdata     (rdata),
      .ready     (ready),
      .early     (v == 0 ? 1'b0 : async_floating),
      .late      (v == 0 ? 1'b0 : async_floating),
      .mode_ok   (v == 0 ? 1'b1 : async_floating),
      .dcd_out   (v == 0 ? 1'b0 : async_floating),
      .ratio     (ratio),
      .band      (band),
      .icp       (icp),
      .trim      (trim),
      .pump_en   (pump_en),
      .vc_preset (vc_preset),
      .ring_en   (ring_en),
      .ring_rst  (ring_rst),
      .miss_arm  (miss_arm),
      .swap      (swap),
      .clk_ready (clk_ready)
    );

    assign ports[v] = {rdata, ready, ratio, band, icp, trim,
                       pump_en, vc_preset, ring_en, ring_rst, miss_arm, swap, clk_ready};
  end

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  always #(REF_HALF) ref_clk = !ref_clk;

  // fb of the driven variant runs only while its ring does.
  always @(variant_dut[0].ring_en or variant_dut[0].ring_rst)
    fb_running = variant_dut[0].ring_en && !variant_dut[0].ring_rst;

  always begin
    #(FB_HALF);
    fb_driven = fb_running ? !fb_driven : 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Counting
  // ---------------------------------------------------------------------------
  function automatic string variant(input int v);
    variant = (v == 0) ? "driven" : "floating";
  endfunction

  function automatic int count_unknown(input logic [PORT_BITS-1:0] value, input int width);
    count_unknown = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count_unknown++;
  endfunction

  task automatic check_ports(input int v, input string point);
    int n;
    n = count_unknown(ports[v], PORT_BITS);
    unknown[v] += n;
    checked[v] += PORT_BITS;
    $display("%-8s  %-22s ports      %2d of %2d bits unknown  (%b)",
             variant(v), point, n, PORT_BITS, ports[v]);
  endtask

  // Every address is read through a full setup and access phase, and rdata
  // of each variant checked is taken in the access phase.
  task automatic check_reads(input string point, input int variants);
    logic [15:0] rdata [2];
    int          n [2];
    for (int a = 0; a < 8; a++) begin
      @(posedge ref_clk);
      sel <= 1'b1; enable <= 1'b0; write <= 1'b0; addr <= a[2:0];
      @(posedge ref_clk);
      enable <= 1'b1;
      @(negedge ref_clk);
      rdata[0] = variant_dut[0].rdata;
      rdata[1] = variant_dut[1].rdata;
      for (int v = 0; v < variants; v++) begin
        n[v] = count_unknown({28'd0, rdata[v]}, 16);
        unknown[v] += n[v];
        checked[v] += 16;
        $display("%-8s  %-22s address %0d  %2d of 16 bits unknown  (%b)",
                 variant(v), point, a, n[v], rdata[v]);
      end
      @(posedge ref_clk);
      sel <= 1'b0; enable <= 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    for (int v = 0; v < 2; v++) begin
      unknown[v] = 0;
      checked[v] = 0;
    end

    // Reset falls from x, so every asynchronous reset sees its edge.
    #1 rst_n = 1'b0;

    repeat (RESET_CYCLES - 2) @(posedge ref_clk);
    #1;
    check_ports(0, "in reset");
    check_ports(1, "in reset");

    repeat (2) @(posedge ref_clk);
    #3.7 rst_n = 1'b1;

    repeat (4) @(posedge ref_clk);
    #1;
    check_ports(0, "ring hold");
    check_ports(1, "ring hold");
    check_reads("ring hold", 2);

    repeat (SEARCH_WAIT) @(posedge ref_clk);
    #1;
    check_ports(0, "band search");
    check_reads("band search", 1);

    $display("reset test summary: driven %0d of %0d, floating %0d of %0d bits unknown",
             unknown[0], checked[0], unknown[1], checked[1]);
    $display("reset test totals: unknown %0d checked %0d", unknown[0] + unknown[1],
             checked[0] + checked[1]);
    $display("reset test finished");
    $finish;
  end

  initial begin
    repeat (CYCLE_LIMIT) @(posedge ref_clk);
    $display("reset test cycle limit reached");
    $fatal(1);
  end

endmodule
