// Threshold sweep that reads the 50 % level of the pulse at each position.
module pulse_sweep #(
  parameter int SETTLE_WORDS = 4,   // words after a threshold step earlier counting
  parameter int CODE_WORDS   = 160  // time-out of one threshold code
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic [31:0] error_word,
  input  logic        cursor_valid,
  input  logic [5:0]  cursor,
  input  logic        last_valid,
  input  logic [5:0]  last_cursor,
  output logic signed [5:0] threshold,
  output logic        done,
  output logic        timeout,
  output logic [10:0] crossing,     // the 50 % point lies inside the DAC range
  output logic signed [11:0] level [11]  // threshold codes x 32
);

  // Positions -1..8 in entries 0..9, the baseline 32 UI after the cursor in entry 10.
  function automatic int position(input int entry);
    return entry == 10 ? 32 : entry - 1;
  endfunction

  // OBSERVATIONS OF ONE WORD
  // A position is seen on the even grid only, so on every other pulse.
  logic [10:0] seen, high;

  always_comb begin
    for (int entry = 0; entry < 11; entry++) begin
      int here, earlier;
      here   = int'(cursor) + position(entry);
      earlier = int'(last_cursor) + position(entry) - 64;
      seen[entry] = 1'b0;
      high[entry] = 1'b0;
      if (cursor_valid && here >= 0 && here < 64 && here % 2 == 0) begin
        seen[entry] = 1'b1;
        high[entry] = error_word[here / 2];
      end else if (last_valid && earlier >= 0 && earlier < 64 && earlier % 2 == 0) begin
        seen[entry] = 1'b1;
        high[entry] = error_word[earlier / 2];
      end
    end
  end

  // COUNTS AT ONE CODE
  // Every code counts exactly 32 observations of a position, so the sum of the ones over
  // the sweep is 32 times the sum of the fractions above each code. With a symmetric
  // spread that puts the 50 % point at -31.5 + total / 32 codes, finer than one code.
  logic [5:0]  observed [11];
  logic [5:0]  ones [11];
  logic [10:0] total [11];
  logic [10:0] above;          // the 50 % point still lies above the code
  logic [7:0] timer;
  logic       counting, complete;
  logic [10:0] full;

  always_comb begin
    for (int entry = 0; entry < 11; entry++)
      full[entry] = observed[entry] == 6'd32;
  end

  assign counting = enable && !done && timer >= 8'(SETTLE_WORDS);
  assign complete = counting && full == '1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold <= -6'sd31;
      done      <= 1'b0;
      timeout   <= 1'b0;
      timer     <= '0;
      crossing  <= '0;
      above     <= '0;
      for (int entry = 0; entry < 11; entry++) begin
        observed[entry] <= '0;
        ones[entry]     <= '0;
        total[entry]    <= '0;
      end
    end else if (clear || !enable) begin
      threshold <= -6'sd31;
      done      <= 1'b0;
      timeout   <= 1'b0;
      timer     <= '0;
      above     <= '1;
      for (int entry = 0; entry < 11; entry++) begin
        observed[entry] <= '0;
        ones[entry]     <= '0;
      end
      // results stay readable after the sweep until the next start
      if (clear) begin
        crossing <= '0;
        for (int entry = 0; entry < 11; entry++)
          total[entry] <= '0;
      end
    end else if (!done) begin
      timer <= timer + 8'd1;

      if (complete) begin
        for (int entry = 0; entry < 11; entry++) begin
          total[entry] <= total[entry] + 11'(ones[entry]);
          if ({ones[entry], 1'b0} < {1'b0, observed[entry]}) begin
            above[entry] <= 1'b0;
            if (above[entry] && threshold != -6'sd31)
              crossing[entry] <= 1'b1;
          end
          observed[entry] <= '0;
          ones[entry]     <= '0;
        end
        timer <= '0;
        if (threshold == 6'sd31)
          done <= 1'b1;
        else
          threshold <= threshold + 6'sd1;
      end else if (counting) begin
        for (int entry = 0; entry < 11; entry++) begin
          if (seen[entry] && !full[entry]) begin
            observed[entry] <= observed[entry] + 6'd1;
            ones[entry]     <= ones[entry] + 6'(high[entry]);
          end
        end
        if (timer == 8'(CODE_WORDS)) begin
          timeout <= 1'b1;
          done    <= 1'b1;
        end
      end
    end
  end

  always_comb begin
    for (int entry = 0; entry < 11; entry++)
      level[entry] = 12'(total[entry]) - 12'sd1008;
  end

endmodule
