// -----------------------------------------------------------------------------
// argyle_model.sv   real-number loop around the argyle logic
// -----------------------------------------------------------------------------

module argyle_model
  import model_pkg::*;
(
  // time step
  input  logic        tick,
  input  real         h,
  output real         t_now,

  // logic reset and register bus
  input  logic        rst_n,
  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        ready,

  // codes forced in place of the logic's
  input  logic        bypass,
  input  logic [4:0]  bypass_ratio,
  input  logic [3:0]  bypass_band,
  input  logic [4:0]  bypass_icp,
  input  logic [5:0]  bypass_trim,

  // disturbances
  input  logic        ref_enable,
  input  logic        ref_stop_high,
  input  real         ref_advance,
  input  real         ring_scale,
  input  logic        force_split,
  input  real         duty_error,
  input  logic        disturbed,
  input  real         window_trim,
  input  real         offset_shift,

  // start in lock
  input  logic        preload,
  input  real         preload_v,
  input  real         preload_phase,

  // observed
  output logic        ref_clk,
  output logic        fb,
  output real         vctrl,
  output real         v_ring,
  output real         freq,
  output real         duty,
  output logic        error_valid,
  output real         error,
  output logic        ring_running,
  output logic        ring_primary,
  output int          ring_releases,
  output logic        early,
  output logic        late,
  output logic        mode_ok,
  output logic        dcd_out,
  output logic [4:0]  ratio,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [5:0]  trim,
  output logic        pump_en,
  output logic        vc_preset,
  output logic        ring_en,
  output logic        ring_rst,
  output logic        miss_arm,
  output logic        miss,
  output logic        swap,
  output logic        clk_ready,
  output logic        locked
);

  longint step_count;

  initial step_count = 0;

  always @(edge tick) step_count <= step_count + 1;

  assign t_now = real'(step_count + 1) * h;

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  logic [4:0] logic_ratio;
  logic [3:0] logic_band;
  logic [4:0] logic_icp;
  logic [5:0] logic_trim;
  logic       logic_pump_en;
  logic       logic_vc_preset;
  logic       logic_ring_en;
  logic       logic_ring_rst;
  logic       logic_miss_arm;

  logic        bus_sel;
  logic        bus_enable;
  logic        bus_write;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata;

  // the harness ports and the software calls share the register bus
  model_bus u_bus (
    .port_sel    (sel),
    .port_enable (enable),
    .port_write  (write),
    .port_addr   (addr),
    .port_wdata  (wdata),
    .sel         (bus_sel),
    .enable      (bus_enable),
    .write       (bus_write),
    .addr        (bus_addr),
    .wdata       (bus_wdata),
    .rdata       (rdata),
    .ready       (ready)
  );

  argyle_logic u_logic (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .sel       (bus_sel),
    .enable    (bus_enable),
    .write     (bus_write),
    .addr      (bus_addr),
    .wdata     (bus_wdata),
    .rdata     (rdata),
    .ready     (ready),
    .early     (early),
    .late      (late),
    .mode_ok   (mode_ok),
    .dcd_out   (dcd_out),
    .ratio     (logic_ratio),
    .band      (logic_band),
    .icp       (logic_icp),
    .trim      (logic_trim),
    .pump_en   (logic_pump_en),
    .vc_preset (logic_vc_preset),
    .ring_en   (logic_ring_en),
    .ring_rst  (logic_ring_rst),
    .miss_arm  (logic_miss_arm),
    .swap      (swap),
    .clk_ready (clk_ready)
  );

  // The lock flag behind STATUS bit 0 is read inside the logic, because
  // miss_arm also stays high through a reference loss.
  assign locked = u_logic.locked;

  // With bypass the loop runs closed on the forced codes, whatever the
  // sequencer does.
  assign ratio     = bypass ? bypass_ratio : logic_ratio;
  assign band      = bypass ? bypass_band  : logic_band;
  assign icp       = bypass ? bypass_icp   : logic_icp;
  assign trim      = bypass ? bypass_trim  : logic_trim;
  assign pump_en   = bypass ? 1'b1         : logic_pump_en;
  assign vc_preset = bypass ? 1'b0         : logic_vc_preset;
  assign ring_en   = bypass ? 1'b1         : logic_ring_en;
  assign ring_rst  = bypass ? 1'b0         : logic_ring_rst;
  assign miss_arm  = bypass ? 1'b0         : logic_miss_arm;

  // ---------------------------------------------------------------------------
  // Reference and receiver
  // ---------------------------------------------------------------------------
  logic src_rise, src_fall;
  real  t_src_rise, t_src_fall;
  logic ref_rise, ref_fall;
  real  t_ref_rise, t_ref_fall;

  model_refsrc u_refsrc (
    .tick      (tick),
    .t_now     (t_now),
    .h         (h),
    .enable    (ref_enable),
    .stop_high (ref_stop_high),
    .advance   (ref_advance),
    .rise      (src_rise),
    .t_rise    (t_src_rise),
    .fall      (src_fall),
    .t_fall    (t_src_fall)
  );

  model_refrx u_refrx (
    .tick      (tick),
    .t_now     (t_now),
    .in_rise   (src_rise),
    .t_in_rise (t_src_rise),
    .in_fall   (src_fall),
    .t_in_fall (t_src_fall),
    .ref_clk   (ref_clk),
    .rise      (ref_rise),
    .t_rise    (t_ref_rise),
    .fall      (ref_fall),
    .t_fall    (t_ref_fall)
  );

  // ---------------------------------------------------------------------------
  // Detector, window and pump
  // ---------------------------------------------------------------------------
  logic fb_rise, fb_fall;
  real  t_fb_rise, t_fb_fall;
  logic fb_mid, mid_rise, mid_fall;
  real  t_mid_rise, t_mid_fall;
  logic up, dn;
  real  up_time, dn_time;
  logic up_rise, up_fall, dn_rise, dn_fall;
  logic pair_reset;
  real  t_up_rise, t_up_fall, t_dn_rise, t_dn_fall;
  real  i_pump;

  model_pfd u_pfd (
    .tick        (tick),
    .t_now       (t_now),
    .h           (h),
    .ref_rise    (ref_rise),
    .t_ref_rise  (t_ref_rise),
    .fb_rise     (fb_rise),
    .t_fb_rise   (t_fb_rise),
    .fb_mid      (fb_mid),
    .mid_rise    (mid_rise),
    .t_mid_rise  (t_mid_rise),
    .mid_fall    (mid_fall),
    .t_mid_fall  (t_mid_fall),
    .miss_arm    (miss_arm),
    .up          (up),
    .dn          (dn),
    .miss        (miss),
    .up_time     (up_time),
    .dn_time     (dn_time),
    .up_rise     (up_rise),
    .t_up_rise   (t_up_rise),
    .up_fall     (up_fall),
    .t_up_fall   (t_up_fall),
    .dn_rise     (dn_rise),
    .t_dn_rise   (t_dn_rise),
    .dn_fall     (dn_fall),
    .t_dn_fall   (t_dn_fall),
    .pair_reset  (pair_reset),
    .error_valid (error_valid),
    .error       (error)
  );

  model_lockwin u_lockwin (
    .tick        (tick),
    .t_now       (t_now),
    .up          (up),
    .up_rise     (up_rise),
    .t_up_rise   (t_up_rise),
    .up_fall     (up_fall),
    .t_up_fall   (t_up_fall),
    .dn          (dn),
    .dn_rise     (dn_rise),
    .t_dn_rise   (t_dn_rise),
    .dn_fall     (dn_fall),
    .t_dn_fall   (t_dn_fall),
    .window_trim (window_trim),
    .early       (early),
    .late        (late)
  );

  model_cp u_cp (
    .tick         (tick),
    .t_now        (t_now),
    .h            (h),
    .icp          (icp),
    .pump_en      (pump_en),
    .up_time      (up_time),
    .dn_time      (dn_time),
    .pair_reset   (pair_reset),
    .error        (error),
    .offset_shift (offset_shift),
    .i_pump       (i_pump)
  );

  // ---------------------------------------------------------------------------
  // Filter, bias and ring
  // ---------------------------------------------------------------------------
  real  vc1;
  logic vco_rise;
  real  t_vco_rise;

  model_lpf u_lpf (
    .tick      (tick),
    .h         (h),
    .i_pump    (i_pump),
    .vc_preset (vc_preset),
    .preload   (preload),
    .preload_v (preload_v),
    .vctrl     (vctrl),
    .vc1       (vc1)
  );

  model_vbias u_vbias (
    .tick      (tick),
    .h         (h),
    .vctrl     (vctrl),
    .preload   (preload),
    .preload_v (preload_v),
    .v_ring    (v_ring)
  );

  model_ring u_ring (
    .tick          (tick),
    .t_now         (t_now),
    .h             (h),
    .v_ring        (v_ring),
    .band          (band),
    .ring_en       (ring_en),
    .ring_rst      (ring_rst),
    .force_split   (force_split),
    .scale         (ring_scale),
    .preload       (preload),
    .preload_phase (preload_phase),
    .running       (ring_running),
    .primary       (ring_primary),
    .freq          (freq),
    .rise          (vco_rise),
    .t_rise        (t_vco_rise)
  );

  model_modechk u_modechk (
    .tick     (tick),
    .vco_rise (vco_rise),
    .primary  (ring_primary),
    .mode_ok  (mode_ok)
  );

  // ---------------------------------------------------------------------------
  // Divider and duty path
  // ---------------------------------------------------------------------------
  model_div u_div (
    .tick       (tick),
    .t_now      (t_now),
    .ratio      (ratio),
    .vco_rise   (vco_rise),
    .t_vco_rise (t_vco_rise),
    .preload    (preload),
    .fb         (fb),
    .rise       (fb_rise),
    .t_rise     (t_fb_rise),
    .fall       (fb_fall),
    .t_fall     (t_fb_fall),
    .fb_mid     (fb_mid),
    .mid_rise   (mid_rise),
    .t_mid_rise (t_mid_rise),
    .mid_fall   (mid_fall),
    .t_mid_fall (t_mid_fall)
  );

  model_duty u_duty (
    .tick       (tick),
    .trim       (trim),
    .running    (ring_running),
    .duty_error (duty_error),
    .duty       (duty),
    .dcd_out    (dcd_out)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  model_checks u_checks (
    .tick        (tick),
    .t_now       (t_now),
    .rst_n       (rst_n),
    .running     (ring_running),
    .primary     (ring_primary),
    .force_split (force_split),
    .pump_en     (pump_en),
    .ring_rst    (ring_rst),
    .vctrl       (vctrl),
    .locked      (locked),
    .disturbed   (disturbed),
    .error_valid (error_valid),
    .error       (error),
    .window_trim (window_trim),
    .releases    (ring_releases)
  );

endmodule
