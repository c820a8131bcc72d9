// Training sequencer: acquisition on the pulse train, pulse response, tap choice and LMS modes.
module sequencer #(
  parameter int SIGNAL_WORDS = 16384, // time-out of the wait for signal
  parameter int DATA_WORDS   = 65535, // time-out of the wait for data
  parameter int TRAIN_WORDS  = 4096,  // LMS with training mu, a multiple of 256
  parameter logic signed [5:0] SIGNAL_MARGIN = 6'sd4  // signal threshold above the rest, codes
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        override,
  input  logic [63:0] data_word,
  input  logic [31:0] error_word,
  input  logic signed [2:0] vote,
  input  logic [5:0]  spacing_now,
  input  logic        cursor_found,
  input  logic        cursor_mismatch,
  input  logic        sweep_done,
  input  logic        sweep_timeout,
  input  logic        baseline_crossing,
  input  logic        cursor_crossing,
  input  logic        post_crossing,   // position 1
  input  logic [3:0]  tap_crossing,    // positions 2..5

  output logic [3:0]  state,
  output logic [3:0]  status,
  output logic        trained,

  // CDR
  output logic        votes_on,
  output logic        both_edges,
  output logic        pulse_votes,     // one transition a word
  output logic        fill_early,      // a word that lost the cursor votes early, late if its edge word holds a '1'
  output logic        loop_clear,
  output logic signed [1:0] slew,
  output logic [5:0]  spacing,
  output logic        move_edge,

  // pulse response
  output logic        cursor_search,
  output logic        cursor_track,
  output logic        sweep_enable,

  // LMS
  output logic        restart,         // rising edge of start
  output logic        lms_clear,
  output logic        lms_load,
  output logic        lms_training,
  output logic        lms_mission,
  output logic        mean_enable,
  output logic        threshold_signal, // the threshold DAC takes the signal threshold
  output logic signed [5:0] signal_threshold
);

  // STATES
  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] SIGNAL  = 4'd1;
  localparam logic [3:0] SCAN    = 4'd2;
  localparam logic [3:0] LOCK    = 4'd3;
  localparam logic [3:0] WINDOW  = 4'd4;
  localparam logic [3:0] PLACE   = 4'd5;
  localparam logic [3:0] CURSOR  = 4'd6;
  localparam logic [3:0] SWEEP   = 4'd7;
  localparam logic [3:0] CHOOSE  = 4'd8;
  localparam logic [3:0] DATA    = 4'd9;
  localparam logic [3:0] SPACING = 4'd10;
  localparam logic [3:0] TRAIN   = 4'd11;
  localparam logic [3:0] MISSION = 4'd12;
  localparam logic [3:0] FAILED  = 4'd13;

  // STATUS CODES
  localparam logic [3:0] OK          = 4'd0;
  localparam logic [3:0] NO_SIGNAL   = 4'd1;
  localparam logic [3:0] NO_WINDOW   = 4'd2;
  localparam logic [3:0] NO_LOCK     = 4'd3;
  localparam logic [3:0] WIDE_WINDOW = 4'd4;
  localparam logic [3:0] PERIOD      = 4'd5;
  localparam logic [3:0] NO_BASELINE = 4'd6;
  localparam logic [3:0] NO_CURSOR   = 4'd7;
  localparam logic [3:0] NO_TAP      = 4'd8;
  localparam logic [3:0] NO_DATA     = 4'd9;
  localparam logic [3:0] TIMEOUT     = 4'd10;
  localparam logic [3:0] NO_POST_CURSOR = 4'd11;

  // TIMING IN WORDS
  localparam int SETTLE        = 4;    // a move reaches the registered words
  localparam int SCAN_WORDS    = 512;
  localparam int LOCK_WORDS    = 4096;
  localparam int LOCK_MIN      = 512;
  localparam int STEP_WORDS    = 1024; // time-out of the short states
  localparam int WINDOW_LOOK   = 8;
  localparam logic [7:0] CHOICE_WORDS = 8'd6;  // the registered tap choice settles
  localparam int CURSOR_CHECK  = 64;
  localparam int REST_LOOK     = 2;    // words counted at each code of the rest search
  localparam int PULSE_LOOK    = 32;   // words counted at the signal threshold
  localparam int PULSE_HITS    = 12;   // words of the look that must hold a '1'
  localparam logic [4:0] SIGNAL_SHIFT = 5'd16; // half a UI, codes moved after a failed look
  // With a '1' window of a UI or more every edge sample after the crossing votes late, so only
  // the first FIRST_OFFSET codes before the lock point vote early. With the deserialiser in the
  // loop ten codes hold the overshoot of a lock at -200 ppm, where six let it slip a UI, and
  // leave windows from 11 codes up.
  localparam logic [4:0] FIRST_OFFSET = 5'd10; // data after the edge while locking
  localparam logic [4:0] LAST_OFFSET  = 5'd31; // past 32 codes the other slot reads the pulse
  localparam logic [4:0] DATA_OFFSET  = 5'd16; // the data-mode spacing
  localparam logic [5:0] SINGLE_MARGIN = 6'd8; // placed data after the first offset with a single '1'

  // WORD FEATURES
  logic       any_one, quiet, busy, double;
  logic [5:0] error_ones;
  logic [6:0] data_ones;

  popcount #(.WIDTH(32)) error_sum (.bits(error_word), .count(error_ones));
  popcount #(.WIDTH(64)) data_sum  (.bits(data_word),  .count(data_ones));

  assign any_one = data_word != '0;
  assign quiet   = error_ones <= 6'd4;    // summer below the signal threshold nearly everywhere
  assign busy    = data_ones >= 7'd16;    // PRBS, not pulses
  assign double  = data_ones >= 7'd2;     // the cursor and the bit after it

  // SEQUENCE
  logic        start_last;
  logic [15:0] timer;      // words in the state
  logic [7:0]  step_timer; // words in the step of a state
  logic [8:0]  count;
  logic signed [9:0] vote_sum;
  logic [4:0]  offset;     // data sample after the edge sample, codes
  logic [3:0]  doubles;    // words of a look with two '1's
  logic [4:0]  single_at;  // first offset of the scan with one '1' a word, 0 before it
  logic        two_held;
  logic [4:0]  single_offset, wide_place;
  logic [5:0]  margin_place, half_place;

  logic        spacing_reached;
  logic        held;       // votes stopped in WINDOW
  logic        was_late;   // the last vote moved the edge earlier
  logic        rest_found; // the signal threshold sits above the rest
  logic [4:0]  shift;      // codes still to move in SIGNAL
  logic signed [6:0] rest_top;
  assign rest_top      = 7'(signal_threshold) + 7'(SIGNAL_MARGIN);
  assign spacing_reached = spacing_now == spacing;
  assign two_held      = doubles >= 4'(WINDOW_LOOK - 2);
  assign single_offset = single_at != '0 ? single_at : two_held ? '0 : offset;
  assign margin_place  = 6'(single_offset) + SINGLE_MARGIN;
  assign half_place    = 6'(DATA_OFFSET) + 6'(single_offset >> 1);
  assign wide_place    = margin_place < 6'(DATA_OFFSET) ? DATA_OFFSET :
                         margin_place < half_place ? margin_place[4:0] : half_place[4:0];

  task automatic enter(input logic [3:0] next);
    state      <= next;
    timer      <= '0;
    step_timer <= '0;
    count      <= '0;
    vote_sum   <= '0;
  endtask

  task automatic fail(input logic [3:0] code);
    status <= code;
    enter(FAILED);
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      status        <= OK;
      trained       <= 1'b0;
      start_last    <= 1'b0;
      timer         <= '0;
      step_timer    <= '0;
      count         <= '0;
      vote_sum      <= '0;
      offset        <= DATA_OFFSET;
      doubles       <= '0;
      single_at     <= '0;
      held          <= 1'b0;
      was_late      <= 1'b0;
      rest_found    <= 1'b0;
      signal_threshold <= -6'sd31;
      shift         <= '0;
    end else begin
      start_last    <= start;
      was_late      <= vote < 0;
      if (timer != 16'hFFFF)
        timer <= timer + 16'd1;

      if (override) begin
        if (state != MISSION)
          enter(MISSION);
        offset <= DATA_OFFSET;
      end else if (start && !start_last) begin
        status  <= OK;
        trained <= 1'b0;
        offset  <= FIRST_OFFSET;
        doubles <= '0;
        single_at <= '0;
        held    <= 1'b0;
        rest_found <= 1'b0;
        signal_threshold <= -6'sd31;
        shift   <= '0;
        enter(SIGNAL);
      end else begin
        case (state)

          // WAIT FOR SIGNAL
          // The error latch's offset is of the order of V_DC, so the threshold is set from the
          // summer's own rest, the first code at which fewer than half the samples read '1'.
          // SIGNAL_MARGIN codes above it the training pulses read '1' in most words and nothing
          // else does, while an idle line reads no '1' at all. The even bits catch the cursor on
          // every other pulse, and a narrow pulse sampled half a UI off its peak on both can stay
          // under the threshold, so a failed look moves the phase half a UI and starts over.
          SIGNAL: begin
            if (shift != '0)
              shift <= shift - 5'd1;
            if (!spacing_reached) begin
              step_timer <= '0;
              count      <= '0;
            end else if (!rest_found) begin
              step_timer <= step_timer + 8'd1;
              if (step_timer >= 8'(SETTLE))
                count <= count + 9'(error_ones);
              if (step_timer == 8'(SETTLE + REST_LOOK - 1)) begin
                step_timer <= '0;
                count      <= '0;
                if (count + 9'(error_ones) < 9'(16 * REST_LOOK)) begin
                  if (rest_top <= 7'sd31) begin
                    rest_found       <= 1'b1;
                    signal_threshold <= rest_top[5:0];
                  end else
                    signal_threshold <= -6'sd31;
                end else if (signal_threshold == 6'sd31)
                  signal_threshold <= -6'sd31;
                else
                  signal_threshold <= signal_threshold + 6'sd1;
              end
            end else begin
              step_timer <= step_timer + 8'd1;
              if (step_timer >= 8'(SETTLE))
                count <= count + 9'(error_ones != '0);
              if (step_timer >= 8'(SETTLE) && !quiet ||
                  step_timer == 8'(SETTLE + PULSE_LOOK - 1) && count + 9'(error_ones != '0) < 9'(PULSE_HITS)) begin
                step_timer       <= '0;
                count            <= '0;
                rest_found       <= 1'b0;
                signal_threshold <= -6'sd31;
                shift            <= SIGNAL_SHIFT;
              end else if (step_timer == 8'(SETTLE + PULSE_LOOK - 1))
                enter(SCAN);
            end
            if (timer == 16'(SIGNAL_WORDS))
              fail(NO_SIGNAL);
          end

          // SCAN FOR A CURSOR
          SCAN: begin
            step_timer <= step_timer == 8'd2 ? '0 : step_timer + 8'd1;
            if (any_one)
              enter(LOCK);
            else if (timer == 16'(SCAN_WORDS))
              fail(NO_WINDOW);
          end

          // LOCK ON RISING EDGES
          LOCK: begin
            step_timer <= step_timer + 8'd1;
            count      <= count + 9'(any_one);
            vote_sum   <= vote_sum + 10'(vote);
            if (step_timer == 8'd255) begin
              count    <= '0;
              vote_sum <= '0;
              if (timer >= 16'(LOCK_MIN) && count >= 9'd224 &&
                  vote_sum <= 10'sd64 && vote_sum >= -10'sd64)
                enter(WINDOW);
            end
            if (timer == 16'(LOCK_WORDS))
              fail(NO_LOCK);
          end

          // MEASURE THE '1' WINDOW
          // The data sample steps later against the locked edge until the cursor reads '0'.
          // A window that fills the scan is common at high boost, as an equalized pulse is
          // about 1 UI wide at zero. Early in such a window the bit after the cursor reads '1'
          // too, so the scan also keeps the first offset where it does not. The sample goes
          // SINGLE_MARGIN codes past that offset, or halfway from it to the next slot at 32 codes
          // if that is nearer, but never before the data-mode 16 codes. Where the first step
          // already reads a single '1', that step stands for the offset. The held edge drifts
          // by a few codes during the scan, and at 16 codes a 1.4 UI window gave two '1's
          // from a third of start phases. Two '1's at every offset fail at once.
          // The votes stop on the first early vote after a late one, which holds the edge at the
          // same point of its limit cycle from any start.
          WINDOW: begin
            if (!held) begin
              step_timer <= '0;
              count      <= '0;
              doubles    <= '0;
              held       <= was_late && vote > 0;
            end else if (!spacing_reached) begin
              step_timer <= '0;
              count      <= '0;
              doubles    <= '0;
            end else begin
              step_timer <= step_timer + 8'd1;
              if (step_timer >= 8'(SETTLE)) begin
                count   <= count + 9'(any_one);
                doubles <= doubles + 4'(double);
              end
              if (step_timer == 8'(SETTLE + WINDOW_LOOK)) begin
                step_timer <= '0;
                count      <= '0;
                doubles    <= '0;
                if (count >= 9'(WINDOW_LOOK - 2)) begin
                  single_at <= single_offset;
                  if (offset != LAST_OFFSET)
                    offset <= offset + 5'd1;
                  else if (single_offset == '0)
                    fail(WIDE_WINDOW);
                  else begin
                    offset <= wide_place;
                    held   <= 1'b0;
                    enter(PLACE);
                  end
                end else if (offset == FIRST_OFFSET)
                  fail(NO_WINDOW);
                else begin
                  offset <= offset >> 1;
                  held   <= 1'b0;
                  enter(PLACE);
                end
              end
            end
            if (timer == 16'(STEP_WORDS))
              fail(TIMEOUT);
          end

          // PLACE THE DATA SAMPLE
          // Both data samples of a clock period reading '1' leave no cursor to find.
          PLACE: begin
            if (!spacing_reached) begin
              step_timer <= '0;
              count      <= '0;
            end else begin
              step_timer <= step_timer + 8'd1;
              if (step_timer >= 8'(SETTLE))
                count <= count + 9'(double);
              if (step_timer == 8'(SETTLE + WINDOW_LOOK)) begin
                if (count >= 9'(WINDOW_LOOK - 2))
                  fail(WIDE_WINDOW);
                else
                  enter(CURSOR);
              end
            end
            if (timer == 16'(STEP_WORDS))
              fail(TIMEOUT);
          end

          // CURSOR AND PERIOD
          CURSOR: begin
            if (cursor_found) begin
              step_timer <= step_timer + 8'd1;
              count      <= count + 9'(cursor_mismatch);
              if (step_timer == 8'(CURSOR_CHECK - 1)) begin
                if (count + 9'(cursor_mismatch) > 9'd2)
                  fail(PERIOD);
                else
                  enter(SWEEP);
              end
            end else if (timer == 16'd256)
              fail(PERIOD);
          end

          // PULSE RESPONSE
          // A lost cursor adds 8 and a kept one takes 1 away, so a few stray bits are let through.
          SWEEP: begin
            if (cursor_mismatch)
              count <= count + 9'd8;
            else if (count != '0)
              count <= count - 9'd1;
            if (count >= 9'd40)
              fail(PERIOD);
            else if (sweep_timeout)
              fail(TIMEOUT);
            else if (sweep_done)
              enter(CHOOSE);
          end

          // TAP CHOICE
          CHOOSE: begin
            step_timer <= step_timer + 8'd1;
            if (step_timer == CHOICE_WORDS) begin
              if (!baseline_crossing)
                fail(NO_BASELINE);
              else if (!cursor_crossing)
                fail(NO_CURSOR);
              else if (!post_crossing)
                fail(NO_POST_CURSOR);
              else if (tap_crossing != 4'hF)
                fail(NO_TAP);
              else
                enter(DATA);
            end
          end

          // WAIT FOR DATA
          DATA: begin
            count <= busy ? count + 9'd1 : '0;
            if (count == 9'd4) begin
              offset <= DATA_OFFSET;
              enter(SPACING);
            end else if (timer == 16'(DATA_WORDS))
              fail(NO_DATA);
          end

          // DATA MODE SPACING
          SPACING: begin
            step_timer <= spacing_reached ? step_timer + 8'd1 : '0;
            if (step_timer == 8'(SETTLE))
              enter(TRAIN);
            else if (timer == 16'(STEP_WORDS))
              fail(TIMEOUT);
          end

          // LMS WITH TRAINING MU
          TRAIN: begin
            if (timer == 16'(TRAIN_WORDS - 1)) begin
              trained <= 1'b1;
              enter(MISSION);
            end
          end

          default: ;
        endcase
      end
    end
  end

  // CONTROLS
  logic pulse_mode;
  assign pulse_mode = state == LOCK || state == WINDOW || state == PLACE || state == CURSOR ||
                      state == SWEEP || state == CHOOSE || state == DATA || state == FAILED;

  // While the data sample scans, the integral alone holds the edge.
  assign votes_on   = (pulse_mode && state != PLACE && !(state == WINDOW && held)) || state == TRAIN || state == MISSION;
  assign both_edges = state == MISSION;
  assign pulse_votes = pulse_mode;
  assign fill_early  = state == LOCK || (state == WINDOW && !held) || state == CURSOR || state == SWEEP ||
                       state == CHOOSE || state == DATA;
  assign loop_clear = state == IDLE || state == SIGNAL || state == SCAN;
  assign slew       = state == SCAN && step_timer != 8'd2 && !any_one || state == SIGNAL && shift != '0 ? 2'sd1 : 2'sd0;
  assign spacing    = 6'd32 - 6'(offset);
  assign move_edge  = state != WINDOW && state != PLACE;

  assign cursor_search = state == CURSOR;
  assign cursor_track  = state == CURSOR || state == SWEEP;
  assign sweep_enable  = state == SWEEP;

  assign restart      = start && !start_last && !override;
  assign lms_clear    = restart || state == FAILED;
  assign lms_load     = state == CHOOSE && step_timer == CHOICE_WORDS &&
                        baseline_crossing && cursor_crossing && post_crossing && tap_crossing == 4'hF;
  assign lms_training = state == TRAIN;
  assign lms_mission  = state == MISSION;
  assign mean_enable  = state == TRAIN;
  assign threshold_signal = state == SIGNAL;

endmodule
