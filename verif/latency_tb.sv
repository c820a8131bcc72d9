// Measures the CDR loop latency of lestap_logic from an input word to the interpolator controls.
`timescale 1ns / 1ps

module latency_tb;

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

  // An edge sample equal to the next bit at every transition votes late on every half-word.
  localparam logic [63:0] TOGGLE = 64'hAAAA_AAAA_AAAA_AAAA;
  localparam logic [63:0] LATE   = 64'h5555_5555_5555_5555;

  logic [17:0] controls_before;
  int          edges;

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // override puts the loop in mission mode with both edges voting
    @(negedge clk);
    reg_addr = 4'h0;
    reg_wdata = 16'h0004;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    repeat (20) @(posedge clk);

    controls_before = {data_sign_q, data_sign_i, data_therm};
    #1;
    data_word = TOGGLE;
    edge_word = LATE;
    edges = 0;
    while ({data_sign_q, data_sign_i, data_therm} == controls_before && edges < 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    $display("loop_latency_words = %0d", edges);
    $finish;
  end

endmodule
