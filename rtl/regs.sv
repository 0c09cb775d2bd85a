// -----------------------------------------------------------------------------
// regs.sv   register block on the 16-bit bus
// -----------------------------------------------------------------------------

module regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic        sel,
  input  logic        enable,
  input  logic        write,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        ready,

  // settings
  output logic        run_enable,
  output logic        auto_band,
  output logic        auto_duty,
  output logic        restart,
  output logic [4:0]  ratio_setting,
  output logic [3:0]  band_setting,
  output logic [4:0]  pump_setting,
  output logic        pump_override,
  output logic [5:0]  duty_setting,

  // values in use
  input  logic [4:0]  ratio,
  input  logic [3:0]  band,
  input  logic [4:0]  icp,
  input  logic [5:0]  trim,

  // status
  input  logic        locked,
  input  logic        lol_set,
  input  logic        band_fail,
  input  logic        duty_fail,
  input  logic        ref_lost_set,
  input  logic        mode_fault,
  input  logic        lock_fail,
  input  logic        busy,
  input  logic        clk_ready
);

  // ---------------------------------------------------------------------------
  // Addresses and constants
  // ---------------------------------------------------------------------------
  localparam logic [2:0]  ADDR_CTRL   = 3'd0;
  localparam logic [2:0]  ADDR_RATIO  = 3'd1;
  localparam logic [2:0]  ADDR_BAND   = 3'd2;
  localparam logic [2:0]  ADDR_PUMP   = 3'd3;
  localparam logic [2:0]  ADDR_DUTY   = 3'd4;
  localparam logic [2:0]  ADDR_STATUS = 3'd5;
  localparam logic [2:0]  ADDR_ID     = 3'd6;

  localparam logic [15:0] CHIP_ID     = 16'hA61C;
  localparam logic [15:0] RATIO_MIN   = 16'd8;
  localparam logic [15:0] RATIO_MAX   = 16'd16;

  logic        write_access;
  logic        clear_status;
  logic        ratio_valid;
  logic        lol;
  logic        ref_lost;
  logic        bad_ratio;
  logic [15:0] status;

  assign ready        = 1'b1;
  assign write_access = sel && enable && write;
  assign clear_status = write_access && (addr == ADDR_CTRL) && wdata[4];

  // The whole word is checked, so a ratio with stray upper bits is refused
  // rather than cut down to a legal value.
  assign ratio_valid  = (wdata >= RATIO_MIN) && (wdata <= RATIO_MAX);

  // ---------------------------------------------------------------------------
  // Writable registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_enable    <= 1'b1;
      auto_band     <= 1'b1;
      auto_duty     <= 1'b1;
      restart       <= 1'b0;
      ratio_setting <= 5'd16;
      band_setting  <= 4'd8;
      pump_setting  <= 5'd7;
      pump_override <= 1'b0;
      duty_setting  <= 6'd16;
    end else begin
      restart <= 1'b0;

      if (write_access) begin
        case (addr)
          ADDR_CTRL: begin
            run_enable <= wdata[0];
            auto_band  <= wdata[1];
            auto_duty  <= wdata[2];
            restart    <= wdata[3];
          end
          ADDR_RATIO: if (ratio_valid) ratio_setting <= wdata[4:0];
          ADDR_BAND:  band_setting <= wdata[3:0];
          ADDR_PUMP: begin
            pump_setting  <= wdata[4:0];
            pump_override <= wdata[15];
          end
          ADDR_DUTY:  duty_setting <= wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Sticky status
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol       <= 1'b0;
      ref_lost  <= 1'b0;
      bad_ratio <= 1'b0;
    end else begin
      if (clear_status) begin
        lol       <= 1'b0;
        ref_lost  <= 1'b0;
        bad_ratio <= 1'b0;
      end

      if (lol_set)      lol      <= 1'b1;
      if (ref_lost_set) ref_lost <= 1'b1;
      if (write_access && addr == ADDR_RATIO && !ratio_valid) bad_ratio <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------
  // ref_lost_set is read alongside the sticky bit, so a read in the first
  // cycles after the reference returns already shows the loss.
  assign status = {6'd0,
                   clk_ready,
                   bad_ratio,
                   busy,
                   lock_fail,
                   mode_fault,
                   ref_lost || ref_lost_set,
                   duty_fail,
                   band_fail,
                   lol,
                   locked};

  always_comb begin
    rdata = 16'd0;
    if (sel && !write) begin
      case (addr)
        ADDR_CTRL:   rdata = {13'd0, auto_duty, auto_band, run_enable};
        ADDR_RATIO:  rdata = {11'd0, ratio};
        ADDR_BAND:   rdata = {12'd0, band};
        ADDR_PUMP:   rdata = {pump_override, 10'd0, icp};
        ADDR_DUTY:   rdata = {10'd0, trim};
        ADDR_STATUS: rdata = status;
        ADDR_ID:     rdata = CHIP_ID;
        default:     rdata = 16'd0;
      endcase
    end
  end

endmodule
