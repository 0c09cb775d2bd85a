// -----------------------------------------------------------------------------
// model_ring.sv   banded ring oscillator, phase accumulated from frequency
// -----------------------------------------------------------------------------

module model_ring
  import model_pkg::*;
(
  input  logic       tick,
  input  real        t_now,
  input  real        h,
  input  real        v_ring,
  input  logic [3:0] band,
  input  logic       ring_en,
  input  logic       ring_rst,
  input  logic       force_split,
  input  real        scale,
  input  logic       preload,
  input  real        preload_phase,
  output logic       running,
  output logic       primary,
  output real        freq,
  output logic       rise,
  output real        t_rise
);

  localparam int MAX_POINTS = 8;

  int   point_count;
  real  points [MAX_POINTS];
  real  band_f [16][MAX_POINTS];
  real  split_ratio;

  real  phase;
  real  phase_end;
  logic held;

  initial begin
    point_count = model_param_count("vctrl_points");
    if (point_count < 2 || point_count > MAX_POINTS)
      $fatal(1, "vctrl_points needs 2 to %0d values", MAX_POINTS);
    for (int i = 0; i < point_count; i++) points[i] = model_param("vctrl_points", i);
    for (int b = 0; b < 16; b++)
      for (int i = 0; i < point_count; i++)
        band_f[b][i] = model_param($sformatf("band_f_%0d", b), i);
    split_ratio = model_param("split_ratio", 0);
    phase   = 0.0;
    running = 1'b0;
    primary = 1'b0;
    held    = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Band table
  // ---------------------------------------------------------------------------
  // f(band, v) is linear between the table's control voltages and follows the
  // end segments outside them. The floor of a quarter of the lowest entry
  // stands for the bias floor that keeps the ring running near 0 V.
  function automatic real band_freq(int b, real v);
    int  i;
    real f;
    i = 0;
    while (i < point_count - 2 && v > points[i + 1]) i++;
    f = band_f[b][i] + (v - points[i]) * (band_f[b][i + 1] - band_f[b][i])
                                       / (points[i + 1] - points[i]);
    if (f < 0.25 * band_f[b][0]) f = 0.25 * band_f[b][0];
    return f;
  endfunction

  // ---------------------------------------------------------------------------
  // Phase
  // ---------------------------------------------------------------------------
  // phi(t) = phi0 + integral of f dt, with f held over the step; a rising
  // edge is placed where phi crosses an integer.
  always_comb begin
    freq      = running ? band_freq(int'(band), v_ring) * (primary ? 1.0 : split_ratio) * scale : 0.0;
    phase_end = phase + freq * h;
    rise      = running && phase_end >= 1.0;
    t_rise    = rise ? t_now - h + (1.0 - phase) / freq : NONE;
  end

  always @(posedge tick) begin
    if (preload) begin
      phase   <= preload_phase;
      running <= 1'b1;
      primary <= !force_split;
      held    <= 1'b0;
    end else if (ring_rst && !ring_en) begin
      phase   <= 0.5;
      running <= 1'b0;
      held    <= 1'b1;
    end else if (ring_en && !ring_rst) begin
      // A release from the held snapshot starts the primary mode; any other
      // start is taken as the split mode, the fastest competitor.
      if (!running) begin
        running <= 1'b1;
        primary <= held && !force_split;
        held    <= 1'b0;
      end
      phase <= rise ? phase_end - 1.0 : phase_end;
    end else begin
      // Open switches with the hold released leave the taps floating, which
      // keeps a snapshot but not the state of a running ring.
      running <= 1'b0;
      if (running) held <= 1'b0;
    end
  end

endmodule
