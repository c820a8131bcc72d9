// Registered thermometer and sign controls of one phase interpolator.
module interp_control #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code_next,
  output logic [15:0] therm,
  output logic        sign_i,
  output logic        sign_q
);

  // Thermometer in [15:0], sign_i in [16], sign_q in [17].
  function automatic logic [17:0] controls(input logic [5:0] code);
    logic [4:0]  weight;
    logic [15:0] units;
    weight = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int unit = 0; unit < 16; unit++)
      units[unit] = 5'(unit) < weight;
    return {!code[5], code[5:4] == 2'd0 || code[5:4] == 2'd3, units};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {sign_q, sign_i, therm} <= controls(RESET_CODE);
    else
      {sign_q, sign_i, therm} <= controls(code_next);
  end

endmodule
