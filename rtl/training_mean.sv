// Means of the data code, tap weights and threshold over blocks of 256 words.
module training_mean (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic [5:0]  data_code,
  input  logic signed [1:0] data_step,
  input  logic [1:0]  position_a,
  input  logic [1:0]  position_b,
  input  logic signed [5:0] weight_a,
  input  logic signed [5:0] weight_b,
  input  logic signed [5:0] threshold,
  output logic [11:0] mean_code,       // code x 64
  output logic [15:0] mean_tap_a,
  output logic [15:0] mean_tap_b,
  output logic [15:0] mean_threshold   // code x 16
);

  // The code wraps at 64, so the block adds offsets from its first code.
  logic [7:0]  words;
  logic [5:0]  first_code;
  logic signed [8:0]  offset;
  logic signed [17:0] code_sum;
  logic signed [13:0] sum_a, sum_b, sum_threshold;

  logic signed [17:0] code_total;
  logic signed [13:0] total_a, total_b, total_threshold;
  logic signed [11:0] block_a, block_b, block_threshold;

  assign code_total      = code_sum + 18'(offset);
  assign total_a         = sum_a + 14'(weight_a);
  assign total_b         = sum_b + 14'(weight_b);
  assign total_threshold = sum_threshold + 14'(threshold);

  assign block_a         = 12'((total_a + 14'sd8) >>> 4);
  assign block_b         = 12'((total_b + 14'sd8) >>> 4);
  assign block_threshold = 12'((total_threshold + 14'sd8) >>> 4);

  // The sum of 256 offsets over 4 is the mean offset x 64.
  logic [11:0] code_mean_next;
  assign code_mean_next = {first_code, 6'd0} + 12'((code_total + 18'sd2) >>> 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words          <= '0;
      first_code     <= '0;
      offset         <= '0;
      code_sum       <= '0;
      sum_a          <= '0;
      sum_b          <= '0;
      sum_threshold  <= '0;
      mean_code      <= '0;
      mean_tap_a     <= '0;
      mean_tap_b     <= '0;
      mean_threshold <= '0;
    end else if (clear) begin
      words          <= '0;
      offset         <= '0;
      code_sum       <= '0;
      sum_a          <= '0;
      sum_b          <= '0;
      sum_threshold  <= '0;
      mean_code      <= '0;
      mean_tap_a     <= '0;
      mean_tap_b     <= '0;
      mean_threshold <= '0;
    end else if (enable) begin
      words <= words + 8'd1;
      if (words == 8'd0)
        first_code <= data_code;

      if (words == 8'd255) begin
        mean_code      <= code_mean_next;
        mean_tap_a     <= {2'd0, position_a, block_a};
        mean_tap_b     <= {2'd0, position_b, block_b};
        mean_threshold <= {{4{block_threshold[11]}}, block_threshold};
        offset         <= '0;
        code_sum       <= '0;
        sum_a          <= '0;
        sum_b          <= '0;
        sum_threshold  <= '0;
      end else begin
        offset        <= offset + 9'(data_step);
        code_sum      <= code_total;
        sum_a         <= total_a;
        sum_b         <= total_b;
        sum_threshold <= total_threshold;
      end
    end
  end

endmodule
