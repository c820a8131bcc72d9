// Word-clock logic closed around the real-number lane model.
module lestap_model import model_pkg::*; ;

  localparam logic [3:0] CONTROL = 4'h0, BOOST = 4'h1, REFERENCE = 4'h2, MU = 4'h3;
  localparam logic [3:0] OVERRIDE_A = 4'h4, OVERRIDE_B = 4'h5, OVERRIDE_TH = 4'h6, TAP_RATIO = 4'h7;
  localparam logic [3:0] STATUS = 4'h8, PRBS_ERRORS = 4'h9, MEAN_CODE = 4'hA, MEAN_TAP_A = 4'hB;
  localparam logic [3:0] MEAN_TAP_B = 4'hC, MEAN_THRESHOLD = 4'hD, PULSE_H = 4'hE, PULSE_SELECT = 4'hF;
  localparam int         HISTORY = 256;  // words averaged at the end of a run

  // LOGIC AND MODEL
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [63:0] data_word, edge_word;
  logic [31:0] error_word;
  logic [15:0] data_therm, edge_therm;
  logic        data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
  logic [2:0]  boost1, boost2;
  logic [1:0]  tapa_pos, tapb_pos;
  logic        tapa_sign, tapb_sign, th_sign;
  logic [4:0]  tapa_mag, tapb_mag, th_mag;
  logic [5:0]  data_code, edge_code;
  logic        data_valid, edge_valid;
  logic        checking = 1'b0;

  lestap_logic logic_under_test (.*);

  interp_decode #(.NAME("data")) data_decode (
    .clk, .check(checking), .therm(data_therm), .sign_i(data_sign_i), .sign_q(data_sign_q),
    .code(data_code), .valid(data_valid)
  );

  interp_decode #(.NAME("edge")) edge_decode (
    .clk, .check(checking), .therm(edge_therm), .sign_i(edge_sign_i), .sign_q(edge_sign_q),
    .code(edge_code), .valid(edge_valid)
  );

  front_end front (
    .clk, .run(checking && data_valid && edge_valid), .data_code, .edge_code, .boost1, .boost2,
    .tapa_pos, .tapb_pos, .tapa_sign, .tapb_sign, .tapa_mag, .tapb_mag, .th_sign, .th_mag,
    .data_word, .edge_word, .error_word
  );

  always #3.2 clk = ~clk;

  // CONTROLS IN RANGE
  int range_violations = 0;

  always @(posedge clk) if (checking) begin
    assert (!$isunknown({boost1, boost2, tapa_pos, tapb_pos, tapa_sign, tapb_sign, tapa_mag, tapb_mag,
                         th_sign, th_mag, reg_rdata}))
      else begin
        range_violations++;
        $display("assertion: unknown control or read data");
      end
    assert ((tapa_pos != tapb_pos || (tapa_mag == 0 && tapb_mag == 0))) else begin
      range_violations++;
      $display("assertion: both taps at position %0d", tapa_pos + 2);
    end
    assert (tapa_mag <= 31 && tapb_mag <= 31 && th_mag <= 31 && (tapa_sign || tapa_mag != 0)
            && (tapb_sign || tapb_mag != 0) && (th_sign || th_mag != 0)) else begin
      range_violations++;
      $display("assertion: negative zero in a tap or threshold code");
    end
  end

  // WORD HISTORY
  longint words = 0;
  bit     collecting = 1'b0;
  longint codes[HISTORY];
  real    offsets[HISTORY], weights_a[HISTORY], weights_b[HISTORY], thresholds[HISTORY];
  int     positions_a[HISTORY], positions_b[HISTORY];
  int     kept = 0;

  // TRAINING TRACE
  // +trace_file=PATH writes the data code, threshold and tap weights every +trace_every words.
  int     trace_handle = 0, trace_every = 16;

  always @(negedge clk) begin
    words++;
    if (trace_handle != 0 && words % trace_every == 0)
      $fwrite(trace_handle, "%0d %0d %0d %0d %0d %0d %0d\n", words, front.data_unwrapped, front.threshold,
              front.position_a, front.weight_a, front.position_b, front.weight_b);
    if (collecting) begin
      codes[kept % HISTORY]       = front.data_unwrapped;
      offsets[kept % HISTORY]     = front.sampling_offset;
      weights_a[kept % HISTORY]   = front.weight_a;
      weights_b[kept % HISTORY]   = front.weight_b;
      positions_a[kept % HISTORY] = front.position_a;
      positions_b[kept % HISTORY] = front.position_b;
      thresholds[kept % HISTORY]  = front.threshold;
      kept++;
    end
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
    reg_addr  = STATUS;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    reg_addr = address;
    #0.1;
    value = reg_rdata;
    reg_addr = STATUS;
  endtask

  function automatic int signed_field(logic [15:0] value, int width);
    int field;
    field = int'(value & ((1 << width) - 1));
    return field >= (1 << (width - 1)) ? field - (1 << width) : field;
  endfunction

  // CASE FIGURES
  string   parameters, mode, sample_path, wave_path;
  real     started_seconds;
  longint  started_words;
  int      state, status, trained, locked;
  int      data_state, switch_words;
  longint  train_words, lock_words;
  real     sweep_offset = 0.0;               // summed over the words of the threshold sweep
  int      sweep_words = 0;
  logic [15:0] value;

  task automatic read_status();
    read_register(STATUS, value);
    state   = value[3:0];
    status  = value[7:4];
    locked  = value[8];
    trained = value[9];
  endtask

  function automatic real mean(const ref real values[HISTORY], input int count);
    real sum = 0.0;
    for (int i = 0; i < count; i++) sum += values[i];
    return sum / count;
  endfunction

  // Pulse response, residuals and sampling phase over the kept words
  task automatic report_history();
    int  count, tap[2];
    real offset, weight[2], response[10], slope;
    longint lowest, highest;
    count = kept < HISTORY ? kept : HISTORY;
    if (count == 0) return;
    offset = mean(offsets, count);
    weight[0] = mean(weights_a, count);
    weight[1] = mean(weights_b, count);
    tap[0] = positions_a[(kept - 1) % HISTORY];
    tap[1] = positions_b[(kept - 1) % HISTORY];
    lowest = codes[0];
    highest = codes[0];
    for (int i = 0; i < count; i++) begin
      if (codes[i] < lowest) lowest = codes[i];
      if (codes[i] > highest) highest = codes[i];
    end
    $display("model_sampling_offset_ui = %.4f", offset / front.ui);
    $display("model_code_spread = %0d", highest - lowest);
    $display("model_position_a = %0d", tap[0]);
    $display("model_position_b = %0d", tap[1]);
    $display("model_weight_a = %.3f", weight[0]);
    $display("model_weight_b = %.3f", weight[1]);
    $display("model_threshold = %.3f", mean(thresholds, count));
    // h[k] is printed as the linear pulse response. A residual is what the summer shows: the
    // ISI passes the compression at the slope it has at the cursor's level, and the tap
    // currents add after it.
    slope = front.slope_at(front.pulse_at(offset));
    $display("model_compression_slope = %.4f", slope);
    for (int k = -1; k <= 8; k++) begin
      real residual;
      residual = front.pulse_at(offset + k * front.ui);
      if (k < 0) $display("model_hm%0d_mv = %.3f", -k, residual * 1e3);
      else $display("model_h%0d_mv = %.3f", k, residual * 1e3);
      residual *= slope;
      for (int t = 0; t < 2; t++) begin
        if (tap[t] == k) residual += front.tap_settled * front.tap_gain * weight[t];
        if (tap[t] == k - 1) residual += (1.0 - front.tap_settled) * front.tap_gain * weight[t];
      end
      if (k == tap[0]) $display("residual_a_mv = %.3f", residual * 1e3);
      if (k == tap[1]) $display("residual_b_mv = %.3f", residual * 1e3);
    end
  endtask

  task automatic report_registers();
    read_register(MEAN_CODE, value);
    $display("mean_code = %.4f", value[11:0] / 64.0);
    read_register(MEAN_TAP_A, value);
    $display("mean_position_a = %0d", value[13:12] + 2);
    $display("mean_weight_a = %.4f", signed_field(value, 12) / 16.0);
    read_register(MEAN_TAP_B, value);
    $display("mean_position_b = %0d", value[13:12] + 2);
    $display("mean_weight_b = %.4f", signed_field(value, 12) / 16.0);
    read_register(MEAN_THRESHOLD, value);
    $display("mean_threshold = %.4f", signed_field(value, 16) / 16.0);
    // PULSE_H holds 2 h[k] in threshold codes x 32 at index k (15 for k = -1), and the
    // baseline in threshold codes x 32 at 9. The model's own h[k] is read at the mean
    // sampling instant of the sweep, for a training '1' at one_level.
    $display("threshold_step_mv = %.4f", front.threshold_step * 1e3);
    if (sweep_words > 0) $display("sweep_offset_ui = %.4f", sweep_offset / sweep_words / front.ui);
    for (int k = -1; k <= 9; k++) begin
      string label;
      label = k < 0 ? "m1" : $sformatf("%0d", k);
      write_register(PULSE_SELECT, 16'(k < 0 ? 15 : k));
      read_register(PULSE_H, value);
      if (k == 9) begin
        $display("pulse_baseline_mv = %.3f", signed_field(value, 12) / 32.0 * front.threshold_step * 1e3);
      end else begin
        $display("pulse_h%s_found = %0d", label, value[15]);
        $display("pulse_h%s_mv = %.3f", label, signed_field(value, 12) / 64.0 * front.threshold_step * 1e3);
        if (sweep_words > 0)
          $display("sweep_h%s_mv = %.3f", label, 0.5 * 1e3 *
                   (front.compressed((one_level + 1.0) * front.pulse_at(sweep_offset / sweep_words + k * front.ui)
                                     - front.vdc) + front.compressed(front.vdc)));
      end
    end
  endtask

  // Words from a phase step of the far end to the loop's answer. The bang-bang limit cycle
  // has runs of moves of its own, so the answer is the mean code path over many steps,
  // turned to the step's direction: the first word sampled with a moved code is where that
  // mean passes half a code, counted from the first word sampled after the step.
  task automatic measure_latency(output int latency);
    real    path[17];                  // mean code path over the 16 words after a step
    int     direction;
    longint start_code;
    foreach (path[m]) path[m] = 0.0;
    for (int trial = 0; trial < 64; trial++) begin
      repeat (200 + 7 * trial % 61) @(negedge clk);
      direction = trial % 2 == 0 ? 1 : -1;
      launch += direction * 0.4 * front.ui;
      start_code = front.data_unwrapped;
      for (int m = 1; m <= 16; m++) begin
        @(negedge clk);
        path[m] += real'(front.data_unwrapped - start_code) * real'(direction) / 64.0;
      end
    end
    latency = -1;
    for (int m = 16; m >= 1; m--) if (path[m] >= 0.5) latency = m;
    $display("latency mean path in codes: %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f", path[1], path[2], path[3],
             path[4], path[5], path[6], path[7], path[8]);
  endtask

  // RUN
  initial begin
    real    window, celsius, reference_celsius, run_words, ramp, data_words;
    int     boost_first, boost_second;
    int     override_case, latency_case, latency, errors_before;
    longint lock_drops;
    longint last_errors;

    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "no +params=FILE");
    void'(model_load(parameters));
    mode = "train";
    void'($value$plusargs("mode=%s", mode));
    seed(longint'(model_plusarg("seed", 1)));

    reference_celsius = model_plusarg("reference_celsius", 27.0);
    celsius = model_plusarg("celsius", reference_celsius);
    delta_kelvin = celsius - reference_celsius;
    supply_step = model_plusarg("supply", 0.0);
    boost_first = int'(model_plusarg("boost1", model_plusarg("boost", 7)));
    boost_second = int'(model_plusarg("boost2", model_plusarg("boost", 7)));
    vdc_target = model_plusarg("vdc", 0.0);
    offset_even = model_plusarg("offset_even", 0.0);
    offset_odd = model_plusarg("offset_odd", 0.0);
    offset_edge_even = model_plusarg("offset_edge_even", 0.0);
    offset_edge_odd = model_plusarg("offset_edge_odd", 0.0);
    offset_error = model_plusarg("offset_error", 0.0);
    deser_words = int'(model_plusarg("deser_words", DESER_WORDS));
    assert (deser_words >= 0 && deser_words <= DESER_MAX) else $fatal(1, "deser_words must lie in 0 to %0d", DESER_MAX);
    $display("deser_words = %0d", deser_words);
    front.rebuild(boost_first, boost_second);

    // FROZEN CODES
    if (mode == "wave") begin
      real eye;
      sample_path = "";
      wave_path = "";
      void'($value$plusargs("samples=%s", sample_path));
      void'($value$plusargs("wave=%s", wave_path));
      eye = front.frozen_eye(model_plusarg("code", 0), int'(model_plusarg("position_a", 2)),
                             model_plusarg("weight_a", 0), int'(model_plusarg("position_b", 3)),
                             model_plusarg("weight_b", 0), int'(model_plusarg("first", 0)),
                             int'(model_plusarg("bits", 160)), sample_path, wave_path,
                             model_plusarg("wave_step", 1e-12));
      $display("vdc_summer_mv = %.3f", front.compressed(front.vdc) * 1e3);
      $display("eye_height_mv = %.3f", eye * 1e3);
      $display("done = 1");
      $finish;
    end

    // RESET AND SET-UP
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    checking = 1'b1;
    write_register(BOOST, 16'({3'(boost_second), 3'(boost_first)}));
    write_register(TAP_RATIO, 16'($rtoi(16.0 * front.threshold_step / front.tap_gain + 0.5)));
    if (model_plusarg("reference", -1) >= 0) write_register(REFERENCE, 16'($rtoi(model_plusarg("reference", 0))));
    if (model_plusarg("mu", -1) >= 0) write_register(MU, 16'($rtoi(model_plusarg("mu", 0))));
    repeat (2) @(negedge clk);
    assert (front.built_boost1 == boost_first && front.built_boost2 == boost_second)
      else $fatal(1, "boost codes %0d %0d did not reach the model", boost_first, boost_second);

    // FAR END
    ppm = model_plusarg("ppm", 0.0);
    launch = -model_plusarg("start", 0.0) * 2.0 * front.ui / CODES;
    noise_rms = model_plusarg("noise", model_count("noise.rms") ? scalar("noise.rms") : 2e-3);
    rj_rms = model_plusarg("rj", model_count("rj.rms") ? scalar("rj.rms") : 1e-12);
    period = int'(model_plusarg("period", 65));
    window = model_plusarg("window", 0.0);
    one_level = window > 0.0 ? front.level_for_window(window) : 1.0;
    $display("vdc_summer_mv = %.3f", front.compressed(front.vdc) * 1e3);
    $display("one_window_ui = %.4f", front.one_window(one_level));
    $display("one_level = %.4f", one_level);
    begin
      real rising, falling;
      front.crossings(one_level, rising, falling);
      $display("one_rising_ui = %.4f", rising / front.ui);
      $display("one_falling_ui = %.4f", falling / front.ui);
    end
    data_state = int'(model_plusarg("data_state", -1));
    front.debug = model_plusarg("trace", 0) > 0;
    trace_every = int'(model_plusarg("trace_every", 16));
    if ($value$plusargs("trace_file=%s", sample_path)) trace_handle = $fopen(sample_path, "w");
    switch_words = int'(model_plusarg("switch_words", 0));

    pattern = model_plusarg("signal", 1) > 0 ? TRAINING : SILENT;
    // The stress run trains at the corner's own temperature and rails, with the boost code
    // chosen there, and the far end +200 ppm fast.
    if (mode == "stress") begin
      delta_kelvin = 0.0;
      ppm = 200.0;
    end
    started_seconds = model_seconds();
    started_words = words;

    // Model speed alone: PRBS7 into the logic with training not started, so the codes stay
    // put. The offset may change halfway (+ppm_second), and the sampling instant against
    // the cursor is printed at the start, halfway and at the end.
    if (mode == "speed") begin
      int half;
      pattern = PRBS;
      half = $rtoi(model_plusarg("speed_words", 50000)) / 2;
      @(negedge clk);
      $display("offset_start_ui = %.5f", front.sampling_offset / front.ui);
      repeat (half) @(negedge clk);
      $display("offset_middle_ui = %.5f", front.sampling_offset / front.ui);
      ppm = model_plusarg("ppm_second", ppm);
      repeat (half) @(negedge clk);
      $display("offset_end_ui = %.5f", front.sampling_offset / front.ui);
      $display("speed_ui = %0d", (words - started_words) * WORD);
      $display("speed_seconds = %.3f", model_seconds() - started_seconds);
      $display("ui_per_second = %.0f", (words - started_words) * WORD / (model_seconds() - started_seconds));
      $display("done = 1");
      $finish;
    end

    write_register(CONTROL, 16'h0001);

    // TRAINING
    train_words = 0;
    while (train_words < longint'(model_plusarg("train_limit", 40000))) begin
      @(negedge clk);
      train_words++;
      read_status();
      if (front.debug)
        $display("trace %0d state %0d data %0d edge %0d ones %0d offset %.3f UI row error %.3g V", train_words,
                 state, front.data_unwrapped, front.edge_unwrapped, $countones(data_word),
                 front.sampling_offset / front.ui, front.row_error);
      if (state == 7) begin
        sweep_offset += front.sampling_offset;
        sweep_words++;
      end
      if (status != 0 || trained) break;
      if (pattern == TRAINING && (state == data_state || (switch_words > 0 && train_words >= switch_words)))
        pattern = PRBS;
    end
    $display("train_words = %0d", train_words);
    $display("state = %0d", state);
    $display("status = %0d", status);
    $display("trained = %0d", trained);
    report_registers();

    // DATA
    lock_words = 0;
    if (trained) begin
      while (!locked && lock_words < 2000) begin
        @(negedge clk);
        lock_words++;
        read_status();
      end
    end
    $display("locked = %0d", locked);
    $display("lock_words = %0d", lock_words);
    read_register(PRBS_ERRORS, value);
    errors_before = value;

    data_words = model_plusarg("data_words", 2000);
    if (trained && locked) begin
      override_case = int'(model_plusarg("override", 0));
      if (override_case) begin
        int offset_a, offset_b;
        offset_a = int'(model_plusarg("wrong_a", 12));
        offset_b = int'(model_plusarg("wrong_b", -12));
        write_register(OVERRIDE_A, 16'({6'(front.weight_a + offset_a), 6'd0, 2'(front.position_a - 2)}));
        write_register(OVERRIDE_B, 16'({6'(front.weight_b + offset_b), 6'd0, 2'(front.position_b - 2)}));
        write_register(OVERRIDE_TH, 16'(6'(front.threshold)));
        write_register(CONTROL, 16'h0005);
        repeat (64) @(negedge clk);
        $display("override_weight_a = %0d", front.weight_a);
        $display("override_weight_b = %0d", front.weight_b);
        write_register(CONTROL, 16'h0001);
      end

      if (mode == "stress") begin
        // 2,000,000 bits: temperature ramps from the corner's to -20 C over the first quarter,
        // then to 110 C, both rails step down 5 % at a quarter and back at three quarters,
        // and the offset sweeps from +200 to -200 ppm
        run_words = model_plusarg("stress_bits", 2000000) / WORD;
        read_register(PRBS_ERRORS, value);
        errors_before = value;
        front.bits_checked = 0;
        front.bit_errors = 0;
        front.checking_bits = 1'b1;
        lock_drops = 0;
        for (longint w = 0; w < longint'(run_words); w++) begin
          ramp = w / run_words;
          celsius = ramp < 0.25 ? reference_celsius + (-20.0 - reference_celsius) * ramp / 0.25
                                : -20.0 + 130.0 * (ramp - 0.25) / 0.75;
          delta_kelvin = celsius - reference_celsius;
          supply_step = (ramp >= 0.25 && ramp < 0.75) ? -0.05 : 0.0;
          ppm = 200.0 - 400.0 * ramp;
          if (w + HISTORY >= longint'(run_words)) collecting = 1'b1;
          @(negedge clk);
          read_status();
          if (!locked) lock_drops++;
          if ((w + 1) % (longint'(run_words) / 16) == 0)
            $display("stress to bit %0d: %0d errors, %.1f C, rails %.0f %%, %.0f ppm, logic unlocked in %0d words, code %0d",
                     (w + 1) * WORD, front.bit_errors, delta_kelvin + reference_celsius, 100 * supply_step, ppm,
                     lock_drops, front.data_unwrapped);
        end
        front.checking_bits = 1'b0;
        read_register(PRBS_ERRORS, value);
        $display("stress_bits = %0d", front.bits_checked);
        $display("stress_errors = %0d", front.bit_errors);
        $display("stress_logic_errors = %0d", int'(value) - errors_before);
        $display("stress_unlocked_words = %0d", lock_drops);
        $display("stress_locked = %0d", locked);
        $display("stress_rebuilds = %0d", front.rebuilds);
        model_print_coefficients();
      end else begin
        front.bits_checked = 0;
        front.bit_errors = 0;
        front.checking_bits = 1'b1;
        repeat ($rtoi(data_words) - HISTORY) @(negedge clk);
        collecting = 1'b1;
        repeat (HISTORY) @(negedge clk);
        collecting = 1'b0;
        front.checking_bits = 1'b0;
        $display("model_bits = %0d", front.bits_checked);
        $display("model_bit_errors = %0d", front.bit_errors);
        read_status();
        read_register(PRBS_ERRORS, value);
        $display("data_bits = %0d", $rtoi(data_words) * WORD);
        $display("prbs_errors = %0d", int'(value) - errors_before);
        $display("prbs_error_count = %0d", int'(value));
        $display("data_locked = %0d", locked);
        $display("final_status = %0d", status);
      end
      report_history();

      latency_case = int'(model_plusarg("latency", 0));
      if (latency_case) begin
        measure_latency(latency);
        $display("loop_latency_words = %0d", latency);
      end

      if (mode == "eye") begin
        real code, weight_a, weight_b, eye;
        noise_rms = 0.0;
        rj_rms = 0.0;
        read_register(MEAN_CODE, value);
        code = value[11:0] / 64.0;
        read_register(MEAN_TAP_A, value);
        weight_a = signed_field(value, 12) / 16.0;
        read_register(MEAN_TAP_B, value);
        weight_b = signed_field(value, 12) / 16.0;
        launch = 0.0;
        eye = front.frozen_eye(code + model_plusarg("start", 0.0), front.position_a, weight_a, front.position_b,
                               weight_b, 0, 1270, "", "", 0.0);
        $display("trained_eye_mv = %.3f", eye * 1e3);
      end
    end

    $display("final_weight_a = %0d", front.weight_a);
    $display("final_weight_b = %0d", front.weight_b);
    $display("final_threshold = %0d", front.threshold);
    $display("simulated_ui = %0d", (words - started_words) * WORD);
    $display("seconds = %.3f", model_seconds() - started_seconds);
    $display("ui_per_second = %.0f", (words - started_words) * WORD / (model_seconds() - started_seconds + 1e-9));
    $display("assertion_failures = %0d", data_decode.violations + edge_decode.violations + range_violations);
    $display("done = 1");
    $finish;
  end

endmodule
