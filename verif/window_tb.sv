// Places the data sample of the sequencer alone against '1' windows of known width.
`timescale 1ns / 1ps

module window_tb;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [63:0] data_word = '0;
  logic signed [2:0] vote = '0;
  logic [5:0]  spacing_now = 6'd16;
  logic [3:0]  state, status;
  logic [5:0]  spacing;
  logic        trained, votes_on, both_edges, pulse_votes, fill_early, loop_clear, move_edge;
  logic        cursor_search, cursor_track, sweep_enable, restart, lms_clear, lms_load;
  logic        lms_training, lms_mission, mean_enable, threshold_signal;
  logic signed [5:0] signal_threshold;
  logic signed [1:0] slew;
  logic [31:0] error_word;

  sequencer dut (
    .clk, .rst_n, .start, .override(1'b0), .data_word, .error_word, .vote, .spacing_now,
    .cursor_found(1'b0), .cursor_mismatch(1'b0), .sweep_done(1'b0), .sweep_timeout(1'b0),
    .baseline_crossing(1'b0), .cursor_crossing(1'b0), .post_crossing(1'b0), .tap_crossing(4'h0),
    .state, .status, .trained, .votes_on, .both_edges, .pulse_votes, .fill_early, .loop_clear, .slew,
    .spacing, .move_edge, .cursor_search, .cursor_track, .sweep_enable, .restart, .lms_clear, .lms_load,
    .lms_training, .lms_mission, .mean_enable, .threshold_signal, .signal_threshold
  );

  always #3.2 clk = !clk;

  // CHANNEL
  // The edge sits on the rising crossing of a '1' that is window codes wide. A data sample o
  // codes after the edge reads the cursor while o < window, and the bit after it, 32 codes on,
  // while o + 32 < window. The spacing follows the sequencer's by a code a word.
  int window = 0;
  int data_offset;

  always @(posedge clk) begin
    if (spacing_now < spacing) spacing_now <= spacing_now + 6'd1;
    else if (spacing_now > spacing) spacing_now <= spacing_now - 6'd1;
    vote <= vote == 3'sd1 ? -3'sd1 : 3'sd1;
  end

  // The summer rests at code -10 and a pulse in every word reaches code 0.
  always @(posedge clk)
    error_word <= signal_threshold < -6'sd10 ? '1 : signal_threshold < 6'sd0 ? 32'h0000_0100 : '0;

  always_comb begin
    data_offset = 32 - int'(spacing_now);
    data_word = '0;
    data_word[20] = data_offset < window;
    data_word[21] = data_offset + 32 < window;
  end

  // CASES
  int windows[] = '{20, 28, 36, 40, 45, 50, 56, 63, 64, 70};
  int words;

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    foreach (windows[i]) begin
      window = windows[i];
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      words = 0;
      while (state != 4'd6 && state != 4'd13 && words < 4000) begin
        @(negedge clk);
        words++;
      end
      $display("window_%0d = %0d %0d %0d", window, 32 - int'(spacing), state, status);
    end
    $finish;
  end

endmodule
