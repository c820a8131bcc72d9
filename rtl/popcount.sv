// Number of ones in a vector, summed as a balanced tree.
module popcount #(
  parameter int WIDTH = 32,
  parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
  input  logic [WIDTH-1:0]      bits,
  output logic [COUNT_BITS-1:0] count
);

  if (WIDTH == 1) begin : leaf
    assign count = COUNT_BITS'(bits[0]);
  end else begin : node
    localparam int LOW = WIDTH / 2;
    logic [COUNT_BITS-1:0] low_count, high_count;

    popcount #(.WIDTH(LOW), .COUNT_BITS(COUNT_BITS)) low (
      .bits(bits[LOW-1:0]), .count(low_count)
    );
    popcount #(.WIDTH(WIDTH - LOW), .COUNT_BITS(COUNT_BITS)) high (
      .bits(bits[WIDTH-1:LOW]), .count(high_count)
    );

    assign count = low_count + high_count;
  end

endmodule
