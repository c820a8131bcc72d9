// Tap positions and starting weights from the measured pulse response.
module tap_choice (
  input  logic        clk,
  input  logic        rst_n,
  input  logic signed [11:0] level [11], // threshold codes x 32
  input  logic [4:0]  reference,
  input  logic [7:0]  tap_ratio,       // threshold step over tap gain, x 16
  output logic signed [11:0] height [10], // level[k] - baseline, 2 h[k] in threshold codes x 32
  output logic        enable_a,
  output logic        enable_b,
  output logic [1:0]  position_a,      // k - 2
  output logic [1:0]  position_b,
  output logic signed [5:0] weight_a,
  output logic signed [5:0] weight_b,
  output logic signed [5:0] threshold
);

  // PULSE RESPONSE
  // Heights, sizes and the stages of the choice below are registered one after the
  // other, so the choice is ready six words after the levels stop changing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 10; entry++)
        height[entry] <= '0;
    end else begin
      for (int entry = 0; entry < 10; entry++)
        height[entry] <= level[entry] - level[10];
    end
  end

  // CANDIDATES
  // Entry k + 1 holds position k.
  logic [10:0] size [4];
  logic [3:0]  candidate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      candidate <= '0;
      for (int k = 0; k < 4; k++)
        size[k] <= '0;
    end else begin
      for (int k = 0; k < 4; k++) begin
        size[k]      <= height[k+3] < 0 ? 11'(-height[k+3]) : 11'(height[k+3]);
        candidate[k] <= (height[k+3] < 0 ? 11'(-height[k+3]) : 11'(height[k+3])) >
                        {1'b0, reference, 5'd0};
      end
    end
  end

  // TWO LARGEST
  // Every pair is compared at once, and a candidate's rank is the number of candidates
  // ahead of it; ties go to the lower position.
  logic [1:0] first, second;
  logic       has_first, has_second;
  logic [1:0] rank [4];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      rank[k] = '0;
      for (int j = 0; j < 4; j++)
        if (j != k && candidate[j] && (size[j] > size[k] || (size[j] == size[k] && j < k)))
          rank[k] = rank[k] + 2'd1;
    end

    first      = '0;
    second     = 2'd1;
    has_first  = 1'b0;
    has_second = 1'b0;
    for (int k = 0; k < 4; k++) begin
      if (candidate[k] && rank[k] == 2'd0) begin
        first     = 2'(k);
        has_first = 1'b1;
      end
      if (candidate[k] && rank[k] == 2'd1) begin
        second     = 2'(k);
        has_second = 1'b1;
      end
    end
    if (!has_second)
      second = first == 2'd0 ? 2'd1 : 2'd0;
  end

  // STARTING THRESHOLD
  // The LMS pattern d[n-1] d[n] d[n+1] = 1 1 1 sits near h[-1] + h[0] + h[1] above zero.
  logic signed [13:0] level_sum;
  logic signed [5:0]  threshold_start;

  always_comb begin
    level_sum = (14'(height[0]) + 14'(height[1]) + 14'(height[2]) + 14'sd32) >>> 6;
    if (level_sum > 14'sd31)
      threshold_start = 6'sd31;
    else if (level_sum < -14'sd31)
      threshold_start = -6'sd31;
    else
      threshold_start = 6'(level_sum);
  end

  // CHOICE
  // w = -h[k] / tap_gain = -height * ratio / 1024, rounded and held to +-31. The chosen
  // heights, the two halves of the product and the weights are registered in turn, to
  // keep the multiplier out of a single word.
  logic signed [11:0] minus_a, minus_b;
  logic signed [15:0] high_a, high_b, low_a, low_b;

  function automatic logic signed [5:0] start_weight(input logic signed [15:0] high,
                                                     input logic signed [15:0] low);
    logic signed [20:0] code;
    code = ((21'(high) <<< 4) + 21'(low) + 21'sd512) >>> 10;
    if (code > 21'sd31)
      return 6'sd31;
    else if (code < -21'sd31)
      return -6'sd31;
    else
      return 6'(code);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_a   <= 1'b0;
      enable_b   <= 1'b0;
      position_a <= 2'd0;
      position_b <= 2'd1;
      minus_a    <= '0;
      minus_b    <= '0;
      high_a     <= '0;
      high_b     <= '0;
      low_a      <= '0;
      low_b      <= '0;
      weight_a   <= '0;
      weight_b   <= '0;
      threshold  <= '0;
    end else begin
      enable_a   <= has_first;
      enable_b   <= has_second;
      position_a <= first;
      position_b <= second;
      minus_a    <= has_first  ? -height[first + 3]  : 12'sd0;
      minus_b    <= has_second ? -height[second + 3] : 12'sd0;
      high_a     <= 16'(minus_a) * 16'(signed'({1'b0, tap_ratio[7:4]}));
      high_b     <= 16'(minus_b) * 16'(signed'({1'b0, tap_ratio[7:4]}));
      low_a      <= 16'(minus_a) * 16'(signed'({1'b0, tap_ratio[3:0]}));
      low_b      <= 16'(minus_b) * 16'(signed'({1'b0, tap_ratio[3:0]}));
      weight_a   <= start_weight(high_a, low_a);
      weight_b   <= start_weight(high_b, low_b);
      threshold  <= threshold_start;
    end
  end

endmodule
