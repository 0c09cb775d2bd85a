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
  output real        i_pump
);

  real icp_up [32];
  real icp_dn [32];

  initial begin
    for (int code = 0; code < 32; code++) begin
      icp_up[code] = model_param($sformatf("icp_up_%0d", code), 0);
      icp_dn[code] = model_param($sformatf("icp_dn_%0d", code), 0);
    end
  end

  // mean current over the step: (Iup t_up - Idn t_dn) / h
  assign i_pump = pump_en ? (icp_up[icp] * up_time - icp_dn[icp] * dn_time) / h : 0.0;

endmodule
