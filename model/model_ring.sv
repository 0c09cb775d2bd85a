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
  real  band_m [16][MAX_POINTS];
  real  reach_v;
  real  reach_f [16];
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
      for (int i = 0; i < point_count; i++) begin
        band_f[b][i] = model_param($sformatf("band_f_%0d", b), i);
        band_m[b][i] = model_band_curvature($sformatf("band_f_%0d", b), i);
      end
    reach_v = model_param("vctrl_reach", 0);
    for (int b = 0; b < 16; b++) reach_f[b] = model_param($sformatf("band_reach_%0d", b), 0);
    split_ratio = model_param("split_ratio", 0);
    phase   = 0.0;
    running = 1'b0;
    primary = 1'b0;
    held    = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Band table
  // ---------------------------------------------------------------------------
  // f(band, v) is the natural cubic spline through the table, the curve that
  // the loop analysis takes its slopes from, with second derivatives from
  // the C++ side. Below the table it goes on straight with the end slope,
  // and the floor of a quarter of the lowest entry stands for the bias floor
  // that keeps the ring running near 0 V. Above the table it runs straight
  // to the band's point at the pump's reach and stays there, because the
  // pump drives vctrl no higher.
  function automatic real band_freq(int b, real v);
    int  i;
    int  last;
    real width;
    real a;
    real w;
    real f;
    last = point_count - 1;
    if (v < points[0]) begin
      width = points[1] - points[0];
      f = band_f[b][0] + (v - points[0])
          * ((band_f[b][1] - band_f[b][0]) / width - width * band_m[b][1] / 6.0);
    end else if (v > points[last]) begin
      if (!(reach_v > points[last]))
        $fatal(1, "vctrl %.3f V above the table, and the parameters give no point at the pump's reach", v);
      if (v >= reach_v)
        f = reach_f[b];
      else
        f = band_f[b][last] + (v - points[last]) * (reach_f[b] - band_f[b][last]) / (reach_v - points[last]);
    end else begin
      i = 0;
      while (i < last - 1 && v > points[i + 1]) i++;
      width = points[i + 1] - points[i];
      a = (points[i + 1] - v) / width;
      w = (v - points[i]) / width;
      f = a * band_f[b][i] + w * band_f[b][i + 1]
          + ((a * a * a - a) * band_m[b][i] + (w * w * w - w) * band_m[b][i + 1]) * width * width / 6.0;
    end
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

  always @(edge tick) begin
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
