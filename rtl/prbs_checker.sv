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
  logic [70:0] received, generated;
  logic [63:0] expected, mismatch;
  logic [6:0]  bit_errors;

  assign received = {data_word, history};

  always_comb begin
    generated[6:0] = history;
    for (int n = 7; n < 71; n++)
      generated[n] = generated[n-6] ^ generated[n-7];
  end

  assign expected = locked ? generated[70:7] : received[64:1] ^ received[63:0];
  assign mismatch = expected ^ data_word;

  always_comb begin
    bit_errors = '0;
    for (int n = 0; n < 64; n++)
      bit_errors = bit_errors + 7'(mismatch[n]);
  end

  // LOCK AND COUNT
  logic [2:0] clean_count, bad_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      locked      <= 1'b0;
      errors      <= '0;
      clean_count <= '0;
      bad_count   <= '0;
    end else begin
      history <= locked ? generated[70:64] : data_word[63:57];

      if (!locked) begin
        bad_count <= '0;
        if (bit_errors != 0 || data_word == '0)
          clean_count <= '0;
        else if (clean_count == 3'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
          errors <= '0;
        end else
          clean_count <= clean_count + 3'd1;
      end else begin
        clean_count <= '0;
        if (bit_errors > 7'(BAD_BITS)) begin
          if (bad_count == 3'(UNLOCK_WORDS - 1))
            locked <= 1'b0;
          else
            bad_count <= bad_count + 3'd1;
        end else
          bad_count <= '0;
        if ({1'b0, errors} + 17'(bit_errors) > 17'hFFFF)
          errors <= 16'hFFFF;
        else
          errors <= errors + 16'(bit_errors);
      end
    end
  end

endmodule
