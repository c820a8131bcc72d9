// Directed test of the PRBS7 checker: lock, single wrong bits, loss of lock.
`timescale 1ns / 1ps

module prbs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [63:0] data_word = '0;
  logic        locked;
  logic [15:0] errors;

  prbs_checker dut (.*);

  always #3.2 clk = !clk;

  // x^7 + x^6 + 1, bit 0 of a word earliest
  logic [6:0] state = 7'h7F;

  function automatic logic [63:0] next_word();
    logic [63:0] word;
    for (int i = 0; i < 64; i++) begin
      state = {state[5:0], state[6] ^ state[5]};
      word[i] = state[0];
    end
    return word;
  endfunction

  int failures = 0;

  task automatic send(input int count, input logic [63:0] flip);
    repeat (count) begin
      @(negedge clk);
      data_word = next_word() ^ flip;
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;

    send(12, '0);
    if (!locked) begin
      failures++;
      $display("no lock on PRBS7");
    end

    // three wrong bits in three words
    send(1, 64'h1);
    send(5, '0);
    send(1, 64'h8000_0000_0000_0000);
    send(1, 64'h0000_0100_0000_0000);
    send(5, '0);
    if (errors != 16'd3 || !locked) begin
      failures++;
      $display("three wrong bits read %0d errors, lock %0d", errors, locked);
    end

    // an inverted stream drops the lock
    send(8, '1);
    if (locked) begin
      failures++;
      $display("lock kept on an inverted stream");
    end

    send(12, '0);
    if (!locked || errors != 16'd0) begin
      failures++;
      $display("no clean relock: lock %0d, errors %0d", locked, errors);
    end

    $display("prbs_failures = %0d", failures);
    $finish;
  end

endmodule
