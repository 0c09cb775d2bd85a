// -----------------------------------------------------------------------------
// model_lpf.sv   second-order passive loop filter with preset switch
// -----------------------------------------------------------------------------

module model_lpf
  import model_pkg::*;
(
  input  logic tick,
  input  real  h,
  input  real  i_pump,
  input  logic vc_preset,
  input  logic preload,
  input  real  preload_v,
  output real  vctrl,
  output real  vc1
);

  // The preset path is a 0.45 kohm divider and an NMOS switch, taken as
  // 800 ohm from the 107 ns preset of a bare 28.7 pF.
  localparam real R_PRESET = 800.0;

  real vdd;
  real r;
  real c1;
  real c2;
  real v_preset;

  // state x = [vctrl, vc1]
  //   C2 dvctrl/dt = i - (vctrl - vc1)/R - g (vctrl - vp)
  //   C1 dvc1/dt   = (vctrl - vc1)/R
  real g;
  real a11, a12, a21, a22, b1;
  real m11, m12, m21, m22, det;
  real r1, r2;
  real vctrl_next, vc1_next;

  initial begin
    vdd      = model_param("vdd", 0);
    r        = model_param("r_filter", 0);
    c1       = model_param("c1", 0);
    c2       = model_param("c2", 0);
    v_preset = model_param("vc_preset", 0);
    vctrl    = 0.0;
    vc1      = 0.0;
  end

  // trapezoidal step: (I - hA/2) x' = (I + hA/2) x + h b
  always_comb begin
    g   = vc_preset ? 1.0 / R_PRESET : 0.0;
    a11 = -(1.0 / r + g) / c2;
    a12 = 1.0 / (r * c2);
    a21 = 1.0 / (r * c1);
    a22 = -1.0 / (r * c1);
    b1  = (i_pump + g * v_preset) / c2;

    r1 = vctrl + 0.5 * h * (a11 * vctrl + a12 * vc1) + h * b1;
    r2 = vc1   + 0.5 * h * (a21 * vctrl + a22 * vc1);

    m11 = 1.0 - 0.5 * h * a11;
    m12 = -0.5 * h * a12;
    m21 = -0.5 * h * a21;
    m22 = 1.0 - 0.5 * h * a22;
    det = m11 * m22 - m12 * m21;

    vctrl_next = (m22 * r1 - m12 * r2) / det;
    vc1_next   = (m11 * r2 - m21 * r1) / det;
  end

  always @(edge tick) begin
    if (preload) begin
      vctrl <= preload_v;
      vc1   <= preload_v;
    end else begin
      // the pump runs out of headroom at the rails
      vctrl <= vctrl_next < 0.0 ? 0.0 : vctrl_next > vdd ? vdd : vctrl_next;
      vc1   <= vc1_next   < 0.0 ? 0.0 : vc1_next   > vdd ? vdd : vc1_next;
    end
  end

endmodule
