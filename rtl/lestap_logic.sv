// Word-clock logic of the LESTAP lane: CDR, training, tap adaptation and checks.
module lestap_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] data_word,
  input  logic [63:0] edge_word,
  input  logic [31:0] error_word,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [15:0] data_therm,
  output logic        data_sign_i,
  output logic        data_sign_q,
  output logic [15:0] edge_therm,
  output logic        edge_sign_i,
  output logic        edge_sign_q,
  output logic [2:0]  boost1,
  output logic [2:0]  boost2,
  output logic [1:0]  tapa_pos,
  output logic [1:0]  tapb_pos,
  output logic        tapa_sign,
  output logic        tapb_sign,
  output logic [4:0]  tapa_mag,
  output logic [4:0]  tapb_mag,
  output logic        th_sign,
  output logic [4:0]  th_mag
);

  // RESET
  // Asserted at once, released on the second clock edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // INPUT WORDS
  logic [63:0] data_q, edge_q;
  logic [31:0] error_q;
  logic        data_last, edge_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data_q    <= '0;
      edge_q    <= '0;
      error_q   <= '0;
      data_last <= 1'b0;
      edge_last <= 1'b0;
    end else begin
      data_q    <= data_word;
      edge_q    <= edge_word;
      error_q   <= error_word;
      data_last <= data_q[63];
      edge_last <= edge_q[63];
    end
  end

  // REGISTERS
  logic        start, hold, override;
  logic [4:0]  reference;
  logic [3:0]  mu_training, mu_mission, pulse_select;
  logic [1:0]  override_a_pos, override_b_pos;
  logic signed [5:0] override_a_weight, override_b_weight, override_threshold;
  logic [7:0]  tap_ratio;
  logic        prbs_locked;
  logic [15:0] prbs_errors;

  registers registers (
    .clk, .rst_n(reset_n), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .state(4'd0), .status(4'd0), .prbs_locked, .trained(1'b0),
    .prbs_errors, .mean_code(12'd0), .mean_tap_a(16'd0), .mean_tap_b(16'd0),
    .mean_threshold(16'd0), .pulse_h(16'd0),
    .start, .hold, .override, .boost1, .boost2, .reference,
    .mu_training, .mu_mission,
    .override_a_pos, .override_a_weight, .override_b_pos, .override_b_weight,
    .override_threshold, .tap_ratio, .pulse_select
  );

  // CDR
  logic [5:0] data_code, edge_code;
  logic signed [1:0] data_step;
  logic signed [2:0] vote;

  cdr cdr (
    .clk, .rst_n(reset_n), .data_word(data_q), .edge_word(edge_q), .data_last, .edge_last,
    .loop_on(1'b1), .both_edges(1'b1), .clear(1'b0), .slew(2'sd0), .spacing(6'd16),
    .move_edge(1'b1), .data_code, .edge_code, .data_step, .vote,
    .data_therm, .data_sign_i, .data_sign_q, .edge_therm, .edge_sign_i, .edge_sign_q
  );

  // PRBS CHECK
  prbs_checker prbs_checker (
    .clk, .rst_n(reset_n), .data_word(data_q), .locked(prbs_locked), .errors(prbs_errors)
  );

  // TAP AND THRESHOLD CODES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tapa_pos  <= '0;
      tapb_pos  <= 2'd1;
      tapa_sign <= 1'b1;
      tapb_sign <= 1'b1;
      tapa_mag  <= '0;
      tapb_mag  <= '0;
      th_sign   <= 1'b1;
      th_mag    <= '0;
    end else begin
      tapa_pos  <= override_a_pos;
      tapb_pos  <= override_b_pos;
      tapa_sign <= !override_a_weight[5];
      tapb_sign <= !override_b_weight[5];
      tapa_mag  <= override_a_weight[5] ? 5'(-override_a_weight) : override_a_weight[4:0];
      tapb_mag  <= override_b_weight[5] ? 5'(-override_b_weight) : override_b_weight[4:0];
      th_sign   <= !override_threshold[5];
      th_mag    <= override_threshold[5] ? 5'(-override_threshold) : override_threshold[4:0];
    end
  end

endmodule
