// Waits for signal with the sequencer alone, the error latch offset against a summer at rest.
`timescale 1ns / 1ps

module signal_tb;

  localparam int  SIGNAL_WORDS = 2048;
  localparam real STEP = 6.0e-3;           // threshold code, V
  localparam real NOISE = 2.0e-3;          // rms, V

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [31:0] error_word = '0;
  logic [5:0]  spacing_now = 6'd16;
  logic [3:0]  state, status;
  logic [5:0]  spacing;
  logic        trained, votes_on, both_edges, pulse_votes, fill_early, loop_clear, move_edge;
  logic        cursor_search, cursor_track, sweep_enable, restart, lms_clear, lms_load;
  logic        lms_training, lms_mission, mean_enable, threshold_signal;
  logic signed [5:0] signal_threshold, threshold_code;
  logic signed [1:0] slew;

  sequencer #(.SIGNAL_WORDS(SIGNAL_WORDS)) dut (
    .clk, .rst_n, .start, .override(1'b0), .data_word(64'd0), .error_word, .vote(3'sd0), .spacing_now,
    .cursor_found(1'b0), .cursor_mismatch(1'b0), .sweep_done(1'b0), .sweep_timeout(1'b0),
    .baseline_crossing(1'b0), .cursor_crossing(1'b0), .post_crossing(1'b0), .tap_crossing(4'h0),
    .state, .status, .trained, .votes_on, .both_edges, .pulse_votes, .fill_early, .loop_clear, .slew,
    .spacing, .move_edge, .cursor_search, .cursor_track, .sweep_enable, .restart, .lms_clear, .lms_load,
    .lms_training, .lms_mission, .mean_enable, .threshold_signal, .signal_threshold
  );

  always #3.2 clk = !clk;

  // SUMMER AND ERROR LATCH
  // An isolated pulse every 65 UI on a rest of -V_DC, or zero for an idle line. The latch sees
  // the even bits of each word, and its threshold code arrives a word late as in the lane.
  real    rest, cursor, post, offset;
  bit     signal_on;
  longint ui = 0;
  int     seed = 11;

  function automatic real level(longint n);
    if (!signal_on) return 0.0;
    case (n % 65)
      0:       return rest + cursor;
      1:       return rest + post;
      default: return rest;
    endcase
  endfunction

  always @(posedge clk) begin
    spacing_now <= spacing;
    threshold_code <= threshold_signal ? signal_threshold : 6'sd0;
    for (int i = 0; i < 32; i++)
      error_word[i] <= level(ui + 2 * i) + NOISE * $dist_normal(seed, 0, 1000) / 1000.0 - offset >
                       threshold_code * STEP;
    ui <= ui + 64;
  end

  // CASES
  real offsets[] = '{-90.0e-3, -45.0e-3, -41.65e-3, -12.0e-3, 0.0, 12.0e-3, 41.65e-3, 45.0e-3, 90.0e-3};
  int  words;

  task automatic wait_for_signal(input string name);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    words = 0;
    while (state == 4'd1 && words < SIGNAL_WORDS + 16) begin
      @(negedge clk);
      words++;
    end
    $display("%s = %0d %0d %0d", name, state, status, words);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    rest = -29.0e-3;
    foreach (offsets[i]) begin
      offset = offsets[i];
      signal_on = 1'b1;
      cursor = 130.0e-3;
      post = 20.0e-3;
      wait_for_signal($sformatf("signal_%+.2fmV", offset * 1e3));
      signal_on = 1'b0;
      wait_for_signal($sformatf("idle_%+.2fmV", offset * 1e3));
    end
    $finish;
  end

endmodule
