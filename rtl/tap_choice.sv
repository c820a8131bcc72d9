// Tap positions and starting weights from the measured pulse response.
module tap_choice (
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
  always_comb begin
    for (int entry = 0; entry < 10; entry++)
      height[entry] = level[entry] - level[10];
  end

  // CANDIDATES
  // Entry k + 1 holds position k.
  logic [10:0] size [4];
  logic [3:0]  candidate;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      size[k] = height[k+3] < 0 ? 11'(-height[k+3]) : 11'(height[k+3]);
      candidate[k] = size[k] > {1'b0, reference, 5'd0};
    end
  end

  // TWO LARGEST
  logic [1:0] first, second;
  logic       has_first, has_second;

  always_comb begin
    first     = '0;
    has_first = 1'b0;
    for (int k = 0; k < 4; k++) begin
      if (candidate[k] && (!has_first || size[k] > size[first])) begin
        first     = 2'(k);
        has_first = 1'b1;
      end
    end

    second     = first == 2'd0 ? 2'd1 : 2'd0;
    has_second = 1'b0;
    for (int k = 0; k < 4; k++) begin
      if (candidate[k] && 2'(k) != first && (!has_second || size[k] > size[second])) begin
        second     = 2'(k);
        has_second = 1'b1;
      end
    end
  end

  assign enable_a   = has_first;
  assign enable_b   = has_second;
  assign position_a = first;
  assign position_b = second;

  // STARTING WEIGHTS
  // w = -h[k] / tap_gain = -height * ratio / 1024, rounded and held to +-31.
  function automatic logic signed [5:0] start_weight(input logic signed [11:0] h, input logic [7:0] ratio);
    logic signed [20:0] product;
    logic signed [20:0] code;
    product = -(21'(h) * 21'(signed'({1'b0, ratio})));
    code    = (product + 21'sd512) >>> 10;
    if (code > 21'sd31)
      return 6'sd31;
    else if (code < -21'sd31)
      return -6'sd31;
    else
      return 6'(code);
  endfunction

  assign weight_a = has_first  ? start_weight(height[first + 3], tap_ratio)  : 6'sd0;
  assign weight_b = has_second ? start_weight(height[second + 3], tap_ratio) : 6'sd0;

  // STARTING THRESHOLD
  // The LMS pattern d[n-1] d[n] d[n+1] = 1 1 1 sits near h[-1] + h[0] + h[1] above zero.
  logic signed [13:0] level_sum;

  always_comb begin
    level_sum = (14'(height[0]) + 14'(height[1]) + 14'(height[2]) + 14'sd32) >>> 6;
    if (level_sum > 14'sd31)
      threshold = 6'sd31;
    else if (level_sum < -14'sd31)
      threshold = -6'sd31;
    else
      threshold = 6'(level_sum);
  end

endmodule
