// -----------------------------------------------------------------------------
// model_pkg.sv   shared types, parameter access and event helpers
// -----------------------------------------------------------------------------

package model_pkg;

  // ---------------------------------------------------------------------------
  // Parameter file and check reporting, served by the C++ main
  // ---------------------------------------------------------------------------
  import "DPI-C" function real model_param(input string name, input int index);
  import "DPI-C" function int  model_param_count(input string name);
  import "DPI-C" function int  model_param_given(input string name);
  import "DPI-C" function real model_band_curvature(input string name, input int index);
  import "DPI-C" function void model_check_failed(input string what, input real time_s);

  // ---------------------------------------------------------------------------
  // Events
  // ---------------------------------------------------------------------------
  // A block reports at most one rising and one falling edge of a signal in a
  // time step, each with its exact time. NONE marks an empty time slot.
  localparam real NONE = -1.0;

  function automatic logic due(real t_event, real t_now);
    return t_event >= 0.0 && t_event <= t_now;
  endfunction

  // level of a signal at time s, from its level at the start of the step
  // and the edges it made in that step
  function automatic logic level_at(logic start, logic rise, real t_rise,
                                    logic fall, real t_fall, real s);
    logic level;
    level = start;
    if (rise && fall) begin
      if (t_rise <= t_fall) begin
        if (t_rise <= s) level = 1'b1;
        if (t_fall <= s) level = 1'b0;
      end else begin
        if (t_fall <= s) level = 1'b0;
        if (t_rise <= s) level = 1'b1;
      end
    end else if (rise) begin
      if (t_rise <= s) level = 1'b1;
    end else if (fall) begin
      if (t_fall <= s) level = 1'b0;
    end
    return level;
  endfunction

endpackage
