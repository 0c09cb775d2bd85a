// -----------------------------------------------------------------------------
// model_lockwin.sv   lock window sampler, early and late
// -----------------------------------------------------------------------------

module model_lockwin
  import model_pkg::*;
(
  input  logic tick,
  input  real  t_now,
  input  logic up,
  input  logic up_rise,
  input  real  t_up_rise,
  input  logic up_fall,
  input  real  t_up_fall,
  input  logic dn,
  input  logic dn_rise,
  input  real  t_dn_rise,
  input  logic dn_fall,
  input  real  t_dn_fall,
  input  real  window_trim,
  output logic early,
  output logic late
);

  // Each pulse is sampled t_rst plus its own side of the window after its
  // rise, so a flag is set exactly when the phase error passes that side.
  // late: up still high (feedback late), early: dn still high (feedback
  // early). window_trim narrows both sides, or widens them when negative.
  real late_sample;
  real early_sample;
  real up_sample;
  real dn_sample;

  initial begin
    late_sample  = model_param("t_rst", 0) + model_param("t_window_late", 0);
    early_sample = model_param("t_rst", 0) + model_param("t_window_early", 0);
    up_sample = NONE;
    dn_sample = NONE;
    early     = 1'b0;
    late      = 1'b0;
  end

  always @(edge tick) begin
    if (due(up_sample, t_now)) begin
      late      <= level_at(up, up_rise, t_up_rise, up_fall, t_up_fall, up_sample);
      up_sample <= NONE;
    end
    if (up_rise) up_sample <= t_up_rise + late_sample - window_trim;

    if (due(dn_sample, t_now)) begin
      early     <= level_at(dn, dn_rise, t_dn_rise, dn_fall, t_dn_fall, dn_sample);
      dn_sample <= NONE;
    end
    if (dn_rise) dn_sample <= t_dn_rise + early_sample - window_trim;
  end

endmodule
