// Saturating up/down counter with fractional bits for one adapted code.
module lms_counter #(
  parameter int FRAC_BITS = 15
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        load,
  input  logic signed [5:0] load_value,
  input  logic        update,
  input  logic signed [6:0] net,     // updates of one word, -32..32
  input  logic [3:0]  mu,            // step is 2^-mu code an update
  output logic signed [5:0] code
);

  localparam int WIDTH = FRAC_BITS + 8;
  localparam logic signed [WIDTH-1:0] TOP  = WIDTH'(31) <<< FRAC_BITS;
  localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) <<< (FRAC_BITS - 1);

  // STEP
  // The shifted step is registered, so the shifter and the adder sit in different words.
  logic signed [WIDTH-1:0] step;
  logic                    step_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      step_valid <= 1'b0;
    end else begin
      step       <= (WIDTH'(net) <<< FRAC_BITS) >>> mu;
      step_valid <= update;
    end
  end

  // COUNT
  logic signed [WIDTH-1:0] count, sum;

  always_comb begin
    sum = count + step;
    if (sum > TOP)
      sum = TOP;
    else if (sum < -TOP)
      sum = -TOP;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (clear)
      count <= '0;
    else if (load)
      count <= WIDTH'(load_value) <<< FRAC_BITS;
    else if (step_valid)
      count <= sum;
  end

  assign code = 6'((count + HALF) >>> FRAC_BITS);

endmodule
