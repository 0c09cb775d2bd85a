// -----------------------------------------------------------------------------
// model_vbias.sv   bias chain poles from vctrl to the ring control
// -----------------------------------------------------------------------------

module model_vbias
  import model_pkg::*;
(
  input  logic tick,
  input  real  h,
  input  real  vctrl,
  input  logic preload,
  input  real  preload_v,
  output real  v_ring
);

  // v1' = 2 pi p1 (vctrl - v1), v2' = 2 pi p2 (v1 - v2), exact for an input
  // held over the step. With one pole the second stage is bypassed.
  int  pole_count;
  real k1;
  real k2;
  real v1;
  real v2;

  initial begin
    pole_count = model_param_count("bias_poles_hz");
    if (pole_count < 1 || pole_count > 2) $fatal(1, "bias_poles_hz needs one or two poles");
    k1 = 1.0 - $exp(-2.0 * 3.141592653589793 * model_param("bias_poles_hz", 0) * h);
    k2 = pole_count == 2 ? 1.0 - $exp(-2.0 * 3.141592653589793 * model_param("bias_poles_hz", 1) * h) : 1.0;
    v1 = 0.0;
    v2 = 0.0;
  end

  assign v_ring = v2;

  always @(edge tick) begin
    if (preload) begin
      v1 <= preload_v;
      v2 <= preload_v;
    end else begin
      v1 <= v1 + k1 * (vctrl - v1);
      v2 <= pole_count == 2 ? v2 + k2 * (v1 - v2) : v1 + k1 * (vctrl - v1);
    end
  end

endmodule
