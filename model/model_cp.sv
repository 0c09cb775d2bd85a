// -----------------------------------------------------------------------------
// model_cp.sv   charge pump, per-code up and down currents
// -----------------------------------------------------------------------------

module model_cp
  import model_pkg::*;
(
  input  logic       tick,
  input  real        t_now,
  input  real        h,
  input  logic [4:0] icp,
  input  logic       pump_en,
  input  real        up_time,
  input  real        dn_time,
  input  logic       pair_reset,
  input  real        error,
  input  real        offset_shift,
  output real        i_pump
);

  real icp_up [32];
  real icp_dn [32];
  real icp_lock [32];
  real q_lock [32];
  logic lock_given [32];
  logic lock_missed;
  real t_rst;
  real t_static_offset;
  real offset;
  real skew_charge;
  real lock_slope;
  real lock_charge;

  initial begin
    for (int code = 0; code < 32; code++) begin
      icp_up[code] = model_param($sformatf("icp_up_%0d", code), 0);
      icp_dn[code] = model_param($sformatf("icp_dn_%0d", code), 0);
      lock_given[code] = model_param_given($sformatf("icp_lock_%0d", code)) != 0;
      icp_lock[code] = lock_given[code] ? model_param($sformatf("icp_lock_%0d", code), 0) : 0.0;
      q_lock[code]   = lock_given[code] ? model_param($sformatf("q_lock_%0d", code), 0) : 0.0;
    end
    lock_missed = 1'b0;
    t_rst           = model_param("t_rst", 0);
    t_static_offset = model_param("t_static_offset", 0);
  end

  // The detector's static offset is a fixed charge at each reset of both
  // pulses, sized so that the pump balances at a phase error of
  // t_static_offset + offset_shift whatever the code's current mismatch.
  //
  // Pulses of about t_rst end before the steered current has settled, so near
  // lock each picosecond of offset adds icp_lock, not the DC current. The
  // excess over the DC current saturates at q_lock once the longer pulse has
  // settled: q_lock tanh((icp_lock - Idc) (error - offset) / q_lock).
  always_comb begin
    offset      = t_static_offset + offset_shift;
    skew_charge = icp_dn[icp] * (t_rst + (offset < 0.0 ? -offset : 0.0))
                - icp_up[icp] * (t_rst + (offset > 0.0 ? offset : 0.0));
    lock_slope  = icp_lock[icp] - 0.5 * (icp_up[icp] + icp_dn[icp]);
    lock_charge = lock_given[icp] ? q_lock[icp] * $tanh(lock_slope * (error - offset) / q_lock[icp]) : 0.0;
  end

  // mean current over the step: (Iup t_up - Idn t_dn) / h
  assign i_pump = pump_en ? (icp_up[icp] * up_time - icp_dn[icp] * dn_time
                             + (pair_reset ? skew_charge + lock_charge : 0.0)) / h : 0.0;

  // a code without a measured gain near lock cannot stand for the loop
  always @(edge tick) begin
    if (pump_en && pair_reset && !lock_given[icp] && !lock_missed) begin
      lock_missed <= 1'b1;
      model_check_failed($sformatf("pump code %0d has no gain near lock in the parameters", icp), t_now);
    end
  end

endmodule
