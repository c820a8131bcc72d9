// Sign-sign LMS of both floating taps and the error threshold.
module lms (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] data_word,
  input  logic [5:0]  data_last,       // bits 58..63 of the word before
  input  logic [31:0] error_word,
  input  logic        clear,
  input  logic        load,
  input  logic        enable_a_in,
  input  logic        enable_b_in,
  input  logic [1:0]  position_a_in,
  input  logic [1:0]  position_b_in,
  input  logic signed [5:0] weight_a_in,
  input  logic signed [5:0] weight_b_in,
  input  logic signed [5:0] threshold_in,
  input  logic        update,
  input  logic [3:0]  mu,
  output logic [1:0]  position_a,
  output logic [1:0]  position_b,
  output logic signed [5:0] weight_a,
  output logic signed [5:0] weight_b,
  output logic signed [5:0] threshold
);

  // TAP CHOICE
  logic enable_a, enable_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_a   <= 1'b0;
      enable_b   <= 1'b0;
      position_a <= 2'd0;
      position_b <= 2'd1;
    end else if (clear) begin
      enable_a   <= 1'b0;
      enable_b   <= 1'b0;
    end else if (load) begin
      enable_a   <= enable_a_in;
      enable_b   <= enable_b_in;
      position_a <= position_a_in;
      position_b <= position_b_in;
    end
  end

  // SIGNS OF ONE WORD
  // Bit n = 2j is used only when d[n-1] d[n] d[n+1] = 1 1 1, so the untapped ISI is constant.
  // The error bit is 1 when the summer lies above the threshold, and the tap step then
  // has the opposite sign of d[n-k], so the tap pulls the summer back towards the threshold.
  logic [69:0] bits;
  logic [31:0] used, above, against_a, against_b;
  logic [5:0]  used_count, above_count, against_a_count, against_b_count;
  logic        marked;

  assign bits = {data_word, data_last};   // bit n of the word at index n + 6

  // The marks of each bit are registered before they are counted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      used      <= '0;
      above     <= '0;
      against_a <= '0;
      against_b <= '0;
      marked    <= 1'b0;
    end else begin
      for (int j = 0; j < 32; j++) begin
        used[j]      <= bits[2*j+5] && bits[2*j+6] && bits[2*j+7];
        above[j]     <= bits[2*j+5] && bits[2*j+6] && bits[2*j+7] && error_word[j];
        against_a[j] <= bits[2*j+5] && bits[2*j+6] && bits[2*j+7] &&
                        error_word[j] != bits[2*j+4-int'(position_a)];
        against_b[j] <= bits[2*j+5] && bits[2*j+6] && bits[2*j+7] &&
                        error_word[j] != bits[2*j+4-int'(position_b)];
      end
      marked <= update;
    end
  end

  popcount #(.WIDTH(32)) used_sum      (.bits(used),      .count(used_count));
  popcount #(.WIDTH(32)) above_sum     (.bits(above),     .count(above_count));
  popcount #(.WIDTH(32)) against_a_sum (.bits(against_a), .count(against_a_count));
  popcount #(.WIDTH(32)) against_b_sum (.bits(against_b), .count(against_b_count));

  // The sums of one word are registered too. The adaptation runs a few words behind the
  // error bits, which does not matter at these step sizes.
  logic signed [6:0] net_a, net_b, net_threshold;
  logic              net_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      net_a         <= '0;
      net_b         <= '0;
      net_threshold <= '0;
      net_valid     <= 1'b0;
    end else begin
      net_a         <= 7'({against_a_count, 1'b0}) - 7'(used_count);
      net_b         <= 7'({against_b_count, 1'b0}) - 7'(used_count);
      net_threshold <= 7'({above_count, 1'b0}) - 7'(used_count);
      net_valid     <= marked;
    end
  end

  // COUNTERS
  lms_counter tap_a (
    .clk, .rst_n, .clear, .load, .load_value(weight_a_in),
    .update(net_valid && update && enable_a), .net(net_a), .mu, .code(weight_a)
  );

  lms_counter tap_b (
    .clk, .rst_n, .clear, .load, .load_value(weight_b_in),
    .update(net_valid && update && enable_b), .net(net_b), .mu, .code(weight_b)
  );

  lms_counter level (
    .clk, .rst_n, .clear, .load, .load_value(threshold_in),
    .update(net_valid && update), .net(net_threshold), .mu, .code(threshold)
  );

endmodule
