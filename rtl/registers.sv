// Control and status registers of the lane logic.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,       // no field uses bits 15:14
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,

  // read-only fields
  input  logic [3:0]  state,
  input  logic [3:0]  status,
  input  logic        prbs_locked,
  input  logic        trained,
  input  logic [15:0] prbs_errors,
  input  logic [11:0] mean_code,
  input  logic [15:0] mean_tap_a,
  input  logic [15:0] mean_tap_b,
  input  logic [15:0] mean_threshold,
  input  logic [15:0] pulse_h,

  // read-write fields
  output logic        start,
  output logic        hold,
  output logic        override,
  output logic [2:0]  boost1,
  output logic [2:0]  boost2,
  output logic [4:0]  reference,
  output logic [3:0]  mu_training,
  output logic [3:0]  mu_mission,
  output logic [1:0]  override_a_pos,
  output logic signed [5:0] override_a_weight,
  output logic [1:0]  override_b_pos,
  output logic signed [5:0] override_b_weight,
  output logic signed [5:0] override_threshold,
  output logic [7:0]  tap_ratio,
  output logic [3:0]  pulse_select
);

  localparam logic [3:0] REG_CONTROL      = 4'h0;
  localparam logic [3:0] REG_BOOST        = 4'h1;
  localparam logic [3:0] REG_REFERENCE    = 4'h2;
  localparam logic [3:0] REG_MU           = 4'h3;
  localparam logic [3:0] REG_OVERRIDE_A   = 4'h4;
  localparam logic [3:0] REG_OVERRIDE_B   = 4'h5;
  localparam logic [3:0] REG_OVERRIDE_TH  = 4'h6;
  localparam logic [3:0] REG_TAP_RATIO    = 4'h7;
  localparam logic [3:0] REG_STATUS       = 4'h8;
  localparam logic [3:0] REG_PRBS_ERRORS  = 4'h9;
  localparam logic [3:0] REG_MEAN_CODE    = 4'hA;
  localparam logic [3:0] REG_MEAN_TAP_A   = 4'hB;
  localparam logic [3:0] REG_MEAN_TAP_B   = 4'hC;
  localparam logic [3:0] REG_MEAN_TH      = 4'hD;
  localparam logic [3:0] REG_PULSE_H      = 4'hE;
  localparam logic [3:0] REG_PULSE_SELECT = 4'hF;

  logic [2:0]  control;
  logic [5:0]  boost;
  logic [7:0]  mu;
  logic [13:0] override_a, override_b;

  // WRITE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control            <= '0;
      boost              <= 6'o77;
      reference          <= 5'd0;
      mu                 <= 8'hA6;
      override_a         <= '0;
      override_b         <= 14'h0001;
      override_threshold <= '0;
      tap_ratio          <= 8'd94;
      pulse_select       <= '0;
    end else if (reg_we) begin
      case (reg_addr)
        REG_CONTROL:      control            <= reg_wdata[2:0];
        REG_BOOST:        boost              <= reg_wdata[5:0];
        REG_REFERENCE:    reference          <= reg_wdata[4:0];
        REG_MU:           mu                 <= reg_wdata[7:0];
        REG_OVERRIDE_A:   override_a         <= reg_wdata[13:0];
        REG_OVERRIDE_B:   override_b         <= reg_wdata[13:0];
        REG_OVERRIDE_TH:  override_threshold <= reg_wdata[5:0];
        REG_TAP_RATIO:    tap_ratio          <= reg_wdata[7:0];
        REG_PULSE_SELECT: pulse_select       <= reg_wdata[3:0];
        default: ;
      endcase
    end
  end

  assign {override, hold, start} = control;
  assign boost1             = boost[2:0];
  assign boost2             = boost[5:3];
  assign mu_training        = mu[3:0];
  assign mu_mission         = mu[7:4];
  assign override_a_pos     = override_a[1:0];
  assign override_a_weight  = override_a[13:8];
  assign override_b_pos     = override_b[1:0];
  assign override_b_weight  = override_b[13:8];

  // READ
  always_comb begin
    case (reg_addr)
      REG_CONTROL:      reg_rdata = {13'd0, control};
      REG_BOOST:        reg_rdata = {10'd0, boost};
      REG_REFERENCE:    reg_rdata = {11'd0, reference};
      REG_MU:           reg_rdata = {8'd0, mu};
      REG_OVERRIDE_A:   reg_rdata = {2'd0, override_a};
      REG_OVERRIDE_B:   reg_rdata = {2'd0, override_b};
      REG_OVERRIDE_TH:  reg_rdata = {10'd0, override_threshold};
      REG_TAP_RATIO:    reg_rdata = {8'd0, tap_ratio};
      REG_STATUS:       reg_rdata = {6'd0, trained, prbs_locked, status, state};
      REG_PRBS_ERRORS:  reg_rdata = prbs_errors;
      REG_MEAN_CODE:    reg_rdata = {4'd0, mean_code};
      REG_MEAN_TAP_A:   reg_rdata = mean_tap_a;
      REG_MEAN_TAP_B:   reg_rdata = mean_tap_b;
      REG_MEAN_TH:      reg_rdata = mean_threshold;
      REG_PULSE_H:      reg_rdata = pulse_h;
      REG_PULSE_SELECT: reg_rdata = {12'd0, pulse_select};
    endcase
  end

endmodule
