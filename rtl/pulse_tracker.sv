// Follows the cursor of the 65-UI training pulse from word to word.
module pulse_tracker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        search,      // take the next word with one '1' as the cursor
  input  logic        track,       // follow the cursor found
  input  logic [63:0] data_word,
  output logic        found,
  output logic        mismatch,    // the word differs from the one pulse expected
  output logic        cursor_valid,
  output logic [5:0]  cursor,
  output logic        last_valid,  // cursor of the word before
  output logic [5:0]  last_cursor
);

  // The next pulse starts phase UI after the word start; 64 means none in this word.
  logic [6:0]  phase;
  logic        one_hot;
  logic [5:0]  first_one;
  logic [63:0] expected;
  logic [63:0] allowed;    // the cursor and the bit after it

  assign one_hot = data_word != '0 && (data_word & (data_word - 64'd1)) == '0;

  always_comb begin
    first_one = '0;
    for (int i = 63; i >= 0; i--)
      if (data_word[i])
        first_one = 6'(i);
  end

  assign cursor_valid = found && phase != 7'd64;
  assign cursor       = phase[5:0];
  assign expected     = cursor_valid ? 64'd1 << phase[5:0] : '0;

  // Where the '1' window is over a UI wide, the bit after the cursor reads '1' at the early end
  // of the limit cycle. That bit is let through, so a wide '1' is not taken for a wrong period.
  assign allowed  = expected | (expected << 1) | 64'(last_valid && last_cursor == 6'd63);
  assign mismatch = found && track && ((data_word & expected) != expected || (data_word & ~allowed) != '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      found       <= 1'b0;
      phase       <= '0;
      last_valid  <= 1'b0;
      last_cursor <= '0;
    end else if (!search && !track) begin
      found       <= 1'b0;
      last_valid  <= 1'b0;
    end else if (!found) begin
      if (search && one_hot) begin
        found       <= 1'b1;
        phase       <= first_one == 6'd63 ? 7'd64 : 7'(first_one) + 7'd1;
        last_valid  <= 1'b1;
        last_cursor <= first_one;
      end
    end else begin
      phase       <= phase == 7'd64 ? 7'd0 : phase + 7'd1;
      last_valid  <= cursor_valid;
      last_cursor <= cursor;
    end
  end

endmodule
