// -----------------------------------------------------------------------------
// model_cp.sv   charge pump, per-code up and down currents
// -----------------------------------------------------------------------------

module model_cp
  import model_pkg::*;
(
  input  real        h,
  input  logic [4:0] icp,
  input  logic       pump_en,
  input  real        up_time,
  input  real        dn_time,
  input  logic       pair_reset,
  input  real        offset_shift,
  output real        i_pump
);

  real icp_up [32];
  real icp_dn [32];
  real t_rst;
  real t_static_offset;
  real offset;
  real skew_charge;

  initial begin
    for (int code = 0; code < 32; code++) begin
      icp_up[code] = model_param($sformatf("icp_up_%0d", code), 0);
      icp_dn[code] = model_param($sformatf("icp_dn_%0d", code), 0);
    end
    t_rst           = model_param("t_rst", 0);
    t_static_offset = model_param("t_static_offset", 0);
  end

  // The detector's static offset is a fixed charge at each reset of both
  // pulses, sized so that the pump balances at a phase error of
  // t_static_offset + offset_shift whatever the code's current mismatch.
  always_comb begin
    offset      = t_static_offset + offset_shift;
    skew_charge = icp_dn[icp] * (t_rst + (offset < 0.0 ? -offset : 0.0))
                - icp_up[icp] * (t_rst + (offset > 0.0 ? offset : 0.0));
  end

  // mean current over the step: (Iup t_up - Idn t_dn) / h
  assign i_pump = pump_en ? (icp_up[icp] * up_time - icp_dn[icp] * dn_time
                             + (pair_reset ? skew_charge : 0.0)) / h : 0.0;

endmodule
