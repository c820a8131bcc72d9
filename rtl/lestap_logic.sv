// Word-clock logic of the LESTAP lane: CDR, training, tap adaptation and checks.
module lestap_logic #(
  parameter int SIGNAL_WORDS = 16384,          // time-out of the wait for signal
  parameter int DATA_WORDS   = 65535,          // time-out of the wait for data
  parameter int TRAIN_WORDS  = 4096,           // LMS with training mu, a multiple of 256
  parameter logic signed [5:0] SIGNAL_MARGIN = 6'sd4 // signal threshold above the summer's rest, codes
) (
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
  logic [63:0] data_q;
  logic        edge_last;
  logic [31:0] error_q;
  logic [5:0]  data_tail;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data_q    <= '0;
      edge_last <= 1'b0;
      error_q   <= '0;
      data_tail <= '0;
    end else begin
      data_q    <= data_word;
      edge_last <= edge_word[63];
      error_q   <= error_word;
      data_tail <= data_q[63:58];
    end
  end

  // REGISTERS
  logic        start, hold, override;
  logic [4:0]  reference;
  logic [3:0]  mu_training, mu_mission, pulse_select;
  logic [1:0]  override_a_pos, override_b_pos;
  logic signed [5:0] override_a_weight, override_b_weight, override_threshold;
  logic [7:0]  tap_ratio;
  logic [3:0]  state, status;
  logic        trained, prbs_locked;
  logic [15:0] prbs_errors, mean_tap_a, mean_tap_b, mean_threshold, pulse_h;
  logic [11:0] mean_code;

  registers registers (
    .clk, .rst_n(reset_n), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .state, .status, .prbs_locked, .trained, .prbs_errors,
    .mean_code, .mean_tap_a, .mean_tap_b, .mean_threshold, .pulse_h,
    .start, .hold, .override, .boost1, .boost2, .reference,
    .mu_training, .mu_mission,
    .override_a_pos, .override_a_weight, .override_b_pos, .override_b_weight,
    .override_threshold, .tap_ratio, .pulse_select
  );

  // SEQUENCER
  logic        votes_on, both_edges, pulse_votes, fill_early, loop_clear, move_edge;
  logic signed [1:0] slew;
  logic [5:0]  spacing;
  logic        cursor_search, cursor_track, sweep_enable;
  logic        restart, lms_clear, lms_load, lms_training, lms_mission, mean_enable, threshold_signal;
  logic signed [5:0] signal_threshold;
  logic [5:0]  data_code, edge_code;
  logic signed [1:0] data_step;
  logic signed [2:0] vote;
  logic        cursor_found, cursor_mismatch, cursor_valid, last_valid;
  logic [5:0]  cursor, last_cursor;
  logic        sweep_done, sweep_timeout;
  logic signed [5:0] sweep_threshold;
  logic signed [11:0] level [11];
  logic signed [11:0] height [10];
  logic [10:0] crossing;

  sequencer #(
    .SIGNAL_WORDS(SIGNAL_WORDS), .DATA_WORDS(DATA_WORDS), .TRAIN_WORDS(TRAIN_WORDS),
    .SIGNAL_MARGIN(SIGNAL_MARGIN)
  ) sequencer (
    .clk, .rst_n(reset_n), .start, .override,
    .data_word(data_q), .error_word(error_q), .vote, .spacing_now(6'(edge_code - data_code)),
    .cursor_found, .cursor_mismatch, .sweep_done, .sweep_timeout,
    .baseline_crossing(crossing[10]), .cursor_crossing(crossing[1]),
    .post_crossing(crossing[2]), .tap_crossing(crossing[6:3]),
    .state, .status, .trained,
    .votes_on, .both_edges, .pulse_votes, .fill_early, .loop_clear, .slew, .spacing, .move_edge,
    .cursor_search, .cursor_track, .sweep_enable,
    .restart, .lms_clear, .lms_load, .lms_training, .lms_mission, .mean_enable, .threshold_signal,
    .signal_threshold
  );

  // CDR
  cdr cdr (
    .clk, .rst_n(reset_n), .data_word, .edge_word, .data_last(data_q[63]), .edge_last,
    .votes_on, .both_edges, .pulse_mode(pulse_votes), .fill_early, .clear(loop_clear), .slew, .spacing, .move_edge,
    .data_code, .edge_code, .data_step, .vote,
    .data_therm, .data_sign_i, .data_sign_q, .edge_therm, .edge_sign_i, .edge_sign_q
  );

  // PULSE RESPONSE
  pulse_tracker pulse_tracker (
    .clk, .rst_n(reset_n), .search(cursor_search), .track(cursor_track), .data_word(data_q),
    .found(cursor_found), .mismatch(cursor_mismatch), .cursor_valid, .cursor,
    .last_valid, .last_cursor
  );

  pulse_sweep pulse_sweep (
    .clk, .rst_n(reset_n), .clear(restart), .enable(sweep_enable), .error_word(error_q),
    .cursor_valid, .cursor, .last_valid, .last_cursor,
    .threshold(sweep_threshold), .done(sweep_done), .timeout(sweep_timeout), .crossing, .level
  );

  // TAP CHOICE
  logic        choice_enable_a, choice_enable_b;
  logic [1:0]  choice_position_a, choice_position_b;
  logic signed [5:0] choice_weight_a, choice_weight_b, choice_threshold;

  tap_choice tap_choice (
    .clk, .rst_n(reset_n), .level, .reference, .tap_ratio, .height,
    .enable_a(choice_enable_a), .enable_b(choice_enable_b),
    .position_a(choice_position_a), .position_b(choice_position_b),
    .weight_a(choice_weight_a), .weight_b(choice_weight_b), .threshold(choice_threshold)
  );

  // Select 15 reads position -1, 0..8 the positions, 9 the baseline level.
  logic [3:0] entry;

  assign entry   = pulse_select == 4'd15 ? 4'd0 : pulse_select <= 4'd8 ? pulse_select + 4'd1 : 4'd9;
  assign pulse_h = pulse_select == 4'd9 ? {crossing[10], 3'd0, level[10]} :
                   pulse_select <= 4'd8 || pulse_select == 4'd15 ? {crossing[entry], 3'd0, height[entry]} :
                   16'd0;

  // LMS
  logic [1:0]  position_a, position_b;
  logic signed [5:0] weight_a, weight_b, threshold;

  lms lms (
    .clk, .rst_n(reset_n), .data_word(data_q), .data_last(data_tail), .error_word(error_q),
    .clear(lms_clear && !override), .load(lms_load || override),
    .enable_a_in(choice_enable_a || override), .enable_b_in(choice_enable_b || override),
    .position_a_in(override ? override_a_pos : choice_position_a),
    .position_b_in(override ? override_b_pos : choice_position_b),
    .weight_a_in(override ? override_a_weight : choice_weight_a),
    .weight_b_in(override ? override_b_weight : choice_weight_b),
    .threshold_in(override ? override_threshold : choice_threshold),
    .update((lms_training || lms_mission) && !hold && !override),
    .mu(lms_training ? mu_training : mu_mission),
    .position_a, .position_b, .weight_a, .weight_b, .threshold
  );

  training_mean training_mean (
    .clk, .rst_n(reset_n), .clear(restart), .enable(mean_enable),
    .data_code, .data_step, .position_a, .position_b, .weight_a, .weight_b, .threshold,
    .mean_code, .mean_tap_a, .mean_tap_b, .mean_threshold
  );

  // PRBS CHECK
  prbs_checker prbs_checker (
    .clk, .rst_n(reset_n), .data_word(data_q), .locked(prbs_locked), .errors(prbs_errors)
  );

  // TAP AND THRESHOLD CODES
  logic signed [5:0] threshold_code;

  always_comb begin
    if (override)
      threshold_code = override_threshold;
    else if (threshold_signal)
      threshold_code = signal_threshold;
    else if (sweep_enable)
      threshold_code = sweep_threshold;
    else
      threshold_code = threshold;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tapa_pos  <= 2'd0;
      tapb_pos  <= 2'd1;
      tapa_sign <= 1'b1;
      tapb_sign <= 1'b1;
      tapa_mag  <= '0;
      tapb_mag  <= '0;
      th_sign   <= 1'b1;
      th_mag    <= '0;
    end else begin
      tapa_pos  <= position_a;
      tapb_pos  <= position_b;
      tapa_sign <= !weight_a[5];
      tapb_sign <= !weight_b[5];
      tapa_mag  <= magnitude(weight_a);
      tapb_mag  <= magnitude(weight_b);
      th_sign   <= !threshold_code[5];
      th_mag    <= magnitude(threshold_code);
    end
  end

  function automatic logic [4:0] magnitude(input logic signed [5:0] code);
    return code[5] ? 5'(-code) : code[4:0];
  endfunction

endmodule
