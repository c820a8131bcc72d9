// Counts unknown output bits of lestap_logic around reset with known inputs.
`timescale 1ns / 1ps

module reset_tb;

  localparam int CYCLES = 200;  // word clocks checked after the reset is released

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [63:0] data_word = '0;
  logic [63:0] edge_word = '0;
  logic [31:0] error_word = '0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic [15:0] reg_rdata, data_therm, edge_therm;
  logic        data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
  logic [2:0]  boost1, boost2;
  logic [1:0]  tapa_pos, tapb_pos;
  logic        tapa_sign, tapb_sign, th_sign;
  logic [4:0]  tapa_mag, tapb_mag, th_mag;

  lestap_logic dut (.*);

  always #3.2 clk = !clk;

  // Every output in one vector, so one reduction finds each x or z bit.
  logic [81:0] outputs;
  assign outputs = {reg_rdata, data_therm, data_sign_i, data_sign_q, edge_therm, edge_sign_i,
                    edge_sign_q, boost1, boost2, tapa_pos, tapb_pos, tapa_sign, tapb_sign,
                    tapa_mag, tapb_mag, th_sign, th_mag};

  function automatic int unknown_bits(input logic [81:0] value);
    int count = 0;
    for (int i = 0; i < 82; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  int unknown = 0;

  initial begin
    // ASYNCHRONOUS ASSERTION
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1 unknown += unknown_bits(outputs);

    // RELEASE BETWEEN EDGES
    #1 rst_n = 1'b1;

    // Every read address is visited, so each read-only field is checked too.
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1 reg_addr = 4'(cycle);
      #1 unknown += unknown_bits(outputs);
    end

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
