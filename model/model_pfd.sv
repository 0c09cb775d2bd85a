// -----------------------------------------------------------------------------
// model_pfd.sv   tri-state phase detector with missing-reference flag
// -----------------------------------------------------------------------------

module model_pfd
  import model_pkg::*;
(
  input  logic tick,
  input  real  t_now,
  input  real  h,
  input  logic ref_rise,
  input  real  t_ref_rise,
  input  logic fb_rise,
  input  real  t_fb_rise,
  input  logic fb_mid,
  input  logic mid_rise,
  input  real  t_mid_rise,
  input  logic mid_fall,
  input  real  t_mid_fall,
  input  logic miss_arm,
  output logic up,
  output logic dn,
  output logic miss,
  output real  up_time,
  output real  dn_time,
  output logic up_rise,
  output real  t_up_rise,
  output logic up_fall,
  output real  t_up_fall,
  output logic dn_rise,
  output real  t_dn_rise,
  output logic dn_fall,
  output real  t_dn_fall,
  output logic pair_reset,
  output logic error_valid,
  output real  error
);

  typedef enum int {EV_NONE, EV_REF_RISE, EV_FB_RISE, EV_RESET, EV_MISS, EV_CUT} event_t;

  real  t_rst;
  real  t_miss;
  real  t_miss_dn;
  real  t_pump_cut;

  // state at the start of the step
  real  up_since;
  real  dn_since;
  real  reset_due;
  logic reset_pair;
  real  miss_due;
  real  cut_due;
  logic pump_cut;

  // state at the end of the step
  logic up_n, dn_n, miss_n;
  real  up_since_n, dn_since_n, reset_due_n, miss_due_n, cut_due_n;
  logic reset_pair_n, pump_cut_n;
  logic dn_pumped;

  logic   second_half;
  logic   pending_ref_rise, pending_fb;
  real    cursor;
  real    t_event;
  event_t kind;

  initial begin
    t_rst      = model_param("t_rst", 0);
    t_miss     = model_param("t_miss", 0);
    t_miss_dn  = model_param("t_miss_dn", 0);
    t_pump_cut = model_param("t_pump_cut", 0);
    up         = 1'b0;
    dn         = 1'b0;
    miss       = 1'b0;
    up_since   = NONE;
    dn_since   = NONE;
    reset_due  = NONE;
    reset_pair = 1'b0;
    miss_due   = NONE;
    cut_due    = NONE;
    pump_cut   = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Events of the step, in time order
  // ---------------------------------------------------------------------------
  always_comb begin
    up_n         = up;
    dn_n         = dn;
    miss_n       = miss;
    up_since_n   = up_since;
    dn_since_n   = dn_since;
    reset_due_n  = reset_due;
    reset_pair_n = reset_pair;
    miss_due_n   = miss_due;
    cut_due_n    = cut_due;
    pump_cut_n   = pump_cut;

    pending_ref_rise = ref_rise;
    pending_fb       = fb_rise;
    second_half      = 1'b0;

    up_time     = 0.0;
    dn_time     = 0.0;
    up_rise     = 1'b0;
    t_up_rise   = NONE;
    up_fall     = 1'b0;
    t_up_fall   = NONE;
    dn_rise     = 1'b0;
    t_dn_rise   = NONE;
    dn_fall     = 1'b0;
    t_dn_fall   = NONE;
    error_valid = 1'b0;
    error       = 0.0;
    pair_reset  = 1'b0;
    cursor      = t_now - h;

    for (int step = 0; step < 8; step++) begin
      kind    = EV_NONE;
      t_event = t_now + h;
      if (pending_ref_rise && t_ref_rise < t_event) begin
        kind = EV_REF_RISE;  t_event = t_ref_rise;
      end
      if (pending_fb && t_fb_rise < t_event) begin
        kind = EV_FB_RISE;   t_event = t_fb_rise;
      end
      if (due(reset_due_n, t_now) && reset_due_n < t_event) begin
        kind = EV_RESET;     t_event = reset_due_n;
      end
      if (due(miss_due_n, t_now) && miss_due_n < t_event) begin
        kind = EV_MISS;      t_event = miss_due_n;
      end
      if (due(cut_due_n, t_now) && cut_due_n < t_event) begin
        kind = EV_CUT;       t_event = cut_due_n;
      end
      if (kind == EV_NONE) break;
      if (t_event < cursor) t_event = cursor;

      // pump on-time up to the event; miss holds the pump off, except on
      // the dn pulse that raised it, which the pump's own cut ends
      dn_pumped = dn_n && !pump_cut_n && (!miss_n || cut_due_n >= 0.0);
      if (up_n && !miss_n) up_time += t_event - cursor;
      if (dn_pumped) dn_time += t_event - cursor;
      cursor = t_event;

      case (kind)
        // A reference edge clears the miss flag. Inside the first half of
        // the period after the fb edge that raised it, it does nothing else.
        EV_REF_RISE: begin
          pending_ref_rise = 1'b0;
          cut_due_n        = NONE;
          second_half = level_at(fb_mid, mid_rise, t_mid_rise, mid_fall, t_mid_fall, t_event);
          if (miss_n && !second_half) begin
            miss_n = 1'b0;
          end else begin
            miss_n = 1'b0;
            if (!up_n) begin
              up_n       = 1'b1;
              up_since_n = t_event;
              up_rise    = 1'b1;
              t_up_rise  = t_event;
              // upb falls and releases an early cut, so dn pumps with up until the reset
              pump_cut_n = 1'b0;
              // a pending cut of dn gives way to the pair's reset
              if (dn_n) begin
                reset_due_n  = t_event + t_rst;
                reset_pair_n = 1'b1;
              end
            end
          end
        end

        // With the flag set, every dn pulse is cut and the pump stays off.
        EV_FB_RISE: begin
          pending_fb = 1'b0;
          if (!dn_n) begin
            dn_n       = 1'b1;
            dn_since_n = t_event;
            dn_rise    = 1'b1;
            t_dn_rise  = t_event;
            if (up_n) begin
              if (reset_due_n < 0.0) begin
                reset_due_n  = t_event + t_rst;
                reset_pair_n = 1'b1;
              end
            end else if (miss_n) begin
              reset_due_n  = t_event + t_miss_dn;
              reset_pair_n = 1'b0;
            end else if (miss_arm) begin
              miss_due_n = t_event + t_miss;
              cut_due_n  = t_event + t_pump_cut;
            end
          end
        end

        EV_RESET: begin
          // both flops clear t_rst after the later edge
          if (reset_pair_n && up_n && dn_n) begin
            error_valid = 1'b1;
            error       = dn_since_n - up_since_n;
            pair_reset  = !miss_n;
          end
          if (up_n) begin
            up_fall   = 1'b1;
            t_up_fall = t_event;
          end
          if (dn_n) begin
            dn_fall   = 1'b1;
            t_dn_fall = t_event;
          end
          up_n         = 1'b0;
          dn_n         = 1'b0;
          reset_due_n  = NONE;
          reset_pair_n = 1'b0;
          miss_due_n   = NONE;
          cut_due_n    = NONE;
          pump_cut_n   = 1'b0;
        end

        // dn still high t_miss after its rise with no reference edge since:
        // the flag is set and dn is cut t_miss_dn after its rise. A
        // reference edge before the sample holds the flop clear, as the
        // circuit's clear pulse spans the sample.
        EV_MISS: begin
          miss_due_n = NONE;
          if (dn_n && !up_n && miss_arm) begin
            miss_n = 1'b1;
            if (reset_due_n < 0.0) begin
              reset_due_n  = dn_since_n + t_miss_dn;
              reset_pair_n = 1'b0;
            end
          end
        end

        // dn still high t_pump_cut after its rise with no reference edge
        // since: the pump's dn is cut until dn falls
        EV_CUT: begin
          cut_due_n = NONE;
          if (dn_n && !up_n && miss_arm) pump_cut_n = 1'b1;
        end

        default: ;
      endcase
    end

    dn_pumped = dn_n && !pump_cut_n && (!miss_n || cut_due_n >= 0.0);
    if (up_n && !miss_n) up_time += t_now - cursor;
    if (dn_pumped) dn_time += t_now - cursor;
    if (!miss_arm) miss_n = 1'b0;
  end

  always @(edge tick) begin
    up         <= up_n;
    dn         <= dn_n;
    miss       <= miss_n;
    up_since   <= up_since_n;
    dn_since   <= dn_since_n;
    reset_due  <= reset_due_n;
    reset_pair <= reset_pair_n;
    miss_due   <= miss_due_n;
    cut_due    <= cut_due_n;
    pump_cut   <= pump_cut_n;
  end

endmodule
