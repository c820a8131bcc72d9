// PRBS7 (x^7 + x^6 + 1) checker with lock and a saturating error count.
module prbs_checker #(
  parameter int LOCK_WORDS   = 4,  // clean words to lock
  parameter int UNLOCK_WORDS = 4,  // bad words in a row to drop lock
  parameter int BAD_BITS     = 8   // errors that make a word bad
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] data_word,
  output logic        locked,
  output logic [15:0] errors
);

  // EXPECTED WORD
  // Unlocked, each bit is predicted from the received bits, so the check is self-synchronising.
  // Locked, the generator runs on its own, so every wrong bit counts once.
  logic [6:0]  history;
  logic [64:0] received;
  logic [63:0] generated;
  logic [63:0] expected, mismatch;
  logic [6:0]  bit_errors;

  assign received = {data_word[57:0], history};

  function automatic logic [63:0] run(input logic [6:0] seed);
    logic [70:0] sequence_bits;
    sequence_bits = {64'd0, seed};
    for (int n = 7; n < 71; n++)
      sequence_bits[n] = sequence_bits[n-6] ^ sequence_bits[n-7];
    return sequence_bits[70:7];
  endfunction

  assign generated = run(history);

  assign expected = locked ? generated : received[64:1] ^ received[63:0];

  // MISMATCH
  // The mismatches of a word are registered, counted a word later and acted on a word
  // after that, each with the mode that the word was checked in.
  logic       mismatch_zero, mismatch_locked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mismatch        <= '0;
      mismatch_zero   <= 1'b1;
      mismatch_locked <= 1'b0;
    end else begin
      mismatch        <= expected ^ data_word;
      mismatch_zero   <= data_word == '0;
      mismatch_locked <= locked;
    end
  end

  popcount #(.WIDTH(64)) error_sum (.bits(mismatch), .count(bit_errors));

  // LOCK AND COUNT
  logic [6:0] word_errors;
  logic       word_zero, word_locked;
  logic [2:0] clean_count, bad_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      word_errors <= '0;
      word_zero   <= 1'b1;
      word_locked <= 1'b0;
      locked      <= 1'b0;
      errors      <= '0;
      clean_count <= '0;
      bad_count   <= '0;
    end else begin
      history     <= locked ? generated[63:57] : data_word[63:57];
      word_errors <= bit_errors;
      word_zero   <= mismatch_zero;
      word_locked <= mismatch_locked;

      if (!locked) begin
        bad_count <= '0;
        if (word_errors != 0 || word_zero || word_locked)
          clean_count <= '0;
        else if (clean_count == 3'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
          errors <= '0;
        end else
          clean_count <= clean_count + 3'd1;
      end else if (word_locked) begin
        clean_count <= '0;
        if (word_errors > 7'(BAD_BITS)) begin
          if (bad_count == 3'(UNLOCK_WORDS - 1))
            locked <= 1'b0;
          else
            bad_count <= bad_count + 3'd1;
        end else
          bad_count <= '0;
        if ({1'b0, errors} + 17'(word_errors) > 17'hFFFF)
          errors <= 16'hFFFF;
        else
          errors <= errors + 16'(word_errors);
      end
    end
  end

endmodule
