// Bang-bang CDR with half-word votes, a second-order loop and both interpolators.
module cdr #(
  parameter int FRAC_BITS      = 10,  // fraction of a code in the loop
  parameter int PROPORTIONAL   = 512, // 1/2 code a half-word vote
  parameter int INTEGRAL       = 4,   // 1/256 code a word per vote
  parameter int INTEGRAL_LIMIT = 768  // 3/4 code a word, 366 ppm
) (
  input  logic        clk,
  input  logic        rst_n,

  // words as they arrive
  input  logic [63:0] data_word,
  input  logic [63:0] edge_word,
  input  logic        data_last,     // bit 63 of the word before
  input  logic        edge_last,

  // sequencer
  input  logic        votes_on,      // votes move the phase
  input  logic        both_edges,    // falling transitions vote too
  input  logic        pulse_mode,    // one transition a word, which votes once
  input  logic        fill_early,    // a word without a rising transition votes early, late if its edge word holds a '1'
  input  logic        clear,         // integral and accumulator to zero
  input  logic signed [1:0] slew,    // move both interpolators one code
  input  logic [5:0]  spacing,       // wanted edge code minus data code
  input  logic        move_edge,     // spacing is reached by the edge alone

  output logic [5:0]  data_code,
  output logic [5:0]  edge_code,
  output logic signed [1:0] data_step, // move of data_code in this word
  output logic signed [2:0] vote,
  output logic [15:0] data_therm,
  output logic        data_sign_i,
  output logic        data_sign_q,
  output logic [15:0] edge_therm,
  output logic        edge_sign_i,
  output logic        edge_sign_q
);

  localparam int ACC_BITS = FRAC_BITS + 3;

  // PHASE DETECTOR
  // Transition j sits between data_ext[j] and data_ext[j+1], with edge_ext[j] between them.
  logic [64:0] data_ext, edge_ext;
  logic [63:0] early_bits, late_bits;
  logic [5:0]  early [2], late [2];
  logic signed [1:0] half_vote [2];

  assign data_ext = {data_word, data_last};
  assign edge_ext = {edge_word, edge_last};

  always_comb begin
    for (int j = 0; j < 64; j++) begin
      logic counted;
      counted       = data_ext[j] != data_ext[j+1] && (both_edges || data_ext[j+1]);
      late_bits[j]  = counted && edge_ext[j] == data_ext[j+1];
      early_bits[j] = counted && edge_ext[j] != data_ext[j+1];
    end
  end

  for (genvar half = 0; half < 2; half++) begin : halves
    popcount #(.WIDTH(32)) early_sum (.bits(early_bits[32*half +: 32]), .count(early[half]));
    popcount #(.WIDTH(32)) late_sum  (.bits(late_bits[32*half +: 32]),  .count(late[half]));

    assign half_vote[half] = early[half] > late[half] ? 2'sd1 :
                             late[half] > early[half] ? -2'sd1 : 2'sd0;
  end

  // The training pulse gives one transition a word, which votes once, so pulse mode moves half
  // a code a word where data mode moves one. The deserialiser puts the word's move up to 7
  // words after its sample, and a move of a whole code a word then overshoots the lock point by
  // more than the codes on its early side. A locked data sample sits just after the rising
  // crossing, so a word whose data has lost the '1' is taken as early, unless its edge samples
  // still read the '1': then the data sample has run past a narrow '1' and the word is late.
  // Without these votes a loop that overshoots at 200 ppm loses the cursor while its integral
  // runs the wrong way.
  logic              transitions;
  logic signed [2:0] word_vote_next;

  assign transitions = (early_bits | late_bits) != '0;

  logic signed [2:0] half_sum;

  assign half_sum = 3'(half_vote[0]) + 3'(half_vote[1]);

  always_comb begin
    if (pulse_mode && !transitions)
      word_vote_next = !fill_early ? 3'sd0 : edge_word != '0 ? -3'sd1 : 3'sd1;
    else if (pulse_mode)
      word_vote_next = half_sum > 0 ? 3'sd1 : half_sum < 0 ? -3'sd1 : 3'sd0;
    else
      word_vote_next = half_sum;
  end

  // The votes are registered in place of the word, so the loop still moves the
  // controls on the second clock edge after a word arrives.
  logic signed [2:0] word_vote;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word_vote <= '0;
    else
      word_vote <= word_vote_next;
  end

  assign vote = votes_on ? word_vote : 3'sd0;

  // LOOP FILTER
  logic signed [ACC_BITS-1:0] integral, integral_sum, integral_next;
  logic signed [ACC_BITS-1:0] accumulator, accumulator_sum, accumulator_next;
  logic signed [1:0] loop_step;

  localparam logic signed [ACC_BITS-1:0] ONE   = ACC_BITS'(1) <<< FRAC_BITS;
  localparam logic signed [ACC_BITS-1:0] LIMIT = ACC_BITS'(INTEGRAL_LIMIT);

  always_comb begin
    integral_sum = integral + ACC_BITS'(vote) * ACC_BITS'(INTEGRAL);
    if (integral_sum > LIMIT)
      integral_next = LIMIT;
    else if (integral_sum < -LIMIT)
      integral_next = -LIMIT;
    else
      integral_next = integral_sum;

    // The registered integral keeps the adder out of the vote-to-control path.
    accumulator_sum = accumulator + ACC_BITS'(vote) * ACC_BITS'(PROPORTIONAL) + integral;
    loop_step = 2'sd0;
    accumulator_next = accumulator_sum;
    if (accumulator_sum >= ONE) begin
      loop_step = 2'sd1;
      accumulator_next = accumulator_sum - ONE;
    end else if (accumulator_sum <= -ONE) begin
      loop_step = -2'sd1;
      accumulator_next = accumulator_sum + ONE;
    end

    // at most one code a word, so the excess is dropped
    if (accumulator_next >= ONE)
      accumulator_next = ONE - ACC_BITS'(1);
    else if (accumulator_next <= -ONE)
      accumulator_next = -ONE + ACC_BITS'(1);
  end

  // HELD RATE
  // A word moves at most one code, so with votes the excess of a vote that runs with the
  // integral is dropped, and the integral settles away from the frequency offset. When the
  // votes stop, the integral is loaded with the rate of the code instead, so the edge holds:
  // the difference of the mean codes of the last two whole blocks of 256 words, divided by 256.
  // Block means leave out most of the limit cycle, which grows with the deserialiser's
  // latency and put up to 3 codes of drift into the window scan when the codes moved between
  // the ends of the blocks were counted instead.
  logic [7:0] block_word;
  logic signed [1:0] step_last;
  logic signed [9:0] block_steps, block_sum, block_before;  // codes moved since the block began
  logic signed [17:0] block_area, area_sum, area_before;    // block_sum summed over the block
  logic signed [19:0] mean_difference;                      // mean code difference x 256
  logic signed [ACC_BITS-1:0] rate, block_rate;
  logic votes_last;

  assign block_sum  = block_steps + 10'(step_last);
  assign area_sum   = block_area + 18'(block_sum);
  assign mean_difference = (20'(block_before) <<< 8) + 20'(area_sum) - 20'(area_before);
  assign block_rate = ACC_BITS'(mean_difference >>> (16 - FRAC_BITS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_word   <= '0;
      step_last    <= '0;
      block_steps  <= '0;
      block_before <= '0;
      block_area   <= '0;
      area_before  <= '0;
      rate         <= '0;
      votes_last   <= 1'b0;
    end else if (clear) begin
      block_word   <= '0;
      step_last    <= '0;
      block_steps  <= '0;
      block_before <= '0;
      block_area   <= '0;
      area_before  <= '0;
      rate         <= '0;
      votes_last   <= 1'b0;
    end else begin
      block_word <= block_word + 8'd1;
      step_last  <= loop_step;
      votes_last <= votes_on;
      if (block_word == 8'd255) begin
        block_steps  <= '0;
        block_before <= block_sum;
        block_area   <= '0;
        area_before  <= area_sum;
        if (block_rate > LIMIT)
          rate <= LIMIT;
        else if (block_rate < -LIMIT)
          rate <= -LIMIT;
        else
          rate <= block_rate;
      end else begin
        block_steps <= block_sum;
        block_area  <= area_sum;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral    <= '0;
      accumulator <= '0;
    end else if (clear) begin
      integral    <= '0;
      accumulator <= '0;
    end else begin
      integral    <= votes_last && !votes_on ? rate : integral_next;
      accumulator <= accumulator_next;
    end
  end

  // CODES
  logic [5:0] spacing_now, data_next, edge_next;
  logic signed [1:0] common_step, spacing_step, data_move, edge_move;

  assign spacing_now = edge_code - data_code;
  assign common_step = loop_step != 2'sd0 ? loop_step : slew;

  always_comb begin
    spacing_step = 2'sd0;
    if (spacing > spacing_now)
      spacing_step = 2'sd1;
    else if (spacing < spacing_now)
      spacing_step = -2'sd1;

    data_move = common_step;
    edge_move = common_step;
    if (move_edge) begin
      if (common_step == 2'sd0 || common_step == -spacing_step)
        edge_move = common_step + spacing_step;
    end else begin
      if (common_step == 2'sd0 || common_step == spacing_step)
        data_move = common_step - spacing_step;
    end

    data_next = data_code + 6'(data_move);
    edge_next = edge_code + 6'(edge_move);
  end

  assign data_step = data_move;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_code <= 6'd0;
      edge_code <= 6'd16;
    end else begin
      data_code <= data_next;
      edge_code <= edge_next;
    end
  end

  // INTERPOLATOR CONTROLS
  interp_control #(.RESET_CODE(6'd0)) data_control (
    .clk, .rst_n, .code_next(data_next),
    .therm(data_therm), .sign_i(data_sign_i), .sign_q(data_sign_q)
  );

  interp_control #(.RESET_CODE(6'd16)) edge_control (
    .clk, .rst_n, .code_next(edge_next),
    .therm(edge_therm), .sign_i(edge_sign_i), .sign_q(edge_sign_q)
  );

endmodule
