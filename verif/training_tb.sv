// Directed training run of lestap_logic on a sampled-instant channel of its own.
`timescale 1ns / 1ps

module training_tb;

  // CASE
  real ppm     = 0.0;    // receiver clock offset
  real delay   = 0.0;    // channel delay, UI
  real gain    = 1.0;    // scales the whole pulse, so V_DC too
  real noise   = 2.0e-3; // rms at the summer, V
  int  words   = 20000;
  int  seed    = 1;

  localparam real TAP_GAIN       = 0.85e-3;
  localparam real THRESHOLD_STEP = 5.0e-3;
  localparam int  TABLE_STEPS    = 256;   // pulse table points a UI
  localparam int  TABLE_FIRST    = -8;    // UI
  localparam int  TABLE_UI       = 22;

  // DUT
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

  lestap_logic #(.DATA_WORDS(4096)) dut (.*);

  always #3.2 clk = !clk;

  // PULSE
  // A main lobe wide enough for a steady baseline, a long tail, and two echoes near
  // 2.7 and 4.0 UI. The isolated '1' lies above zero for 0.45 UI.
  real pulse_table [TABLE_STEPS * TABLE_UI];

  function automatic real lobe(input real t, input real centre, input real width);
    return $exp(-((t - centre) / width) * ((t - centre) / width));
  endfunction

  function automatic real shape(input real t);
    real tail;
    tail = t > 0.0 ? 0.012 * $exp(-t / 3.0) * (1.0 - lobe(t, 0.0, 0.5)) : 0.0;
    return 0.040 * lobe(t, 0.0, 0.5) + tail + 0.005 * lobe(t, 2.7, 0.4) - 0.004 * lobe(t, 4.0, 0.4);
  endfunction

  function automatic real pulse(input real t);
    int index;
    index = $rtoi((t - TABLE_FIRST) * TABLE_STEPS + 0.5);
    if (index < 0 || index >= TABLE_STEPS * TABLE_UI)
      return 0.0;
    return pulse_table[index];
  endfunction

  // TRANSMITTER
  bit prbs [127];
  logic [6:0] lfsr = 7'h7F;
  longint switch_bit = 64'h7FFF_FFFF_FFFF;

  function automatic real symbol(input longint n);
    if (n < switch_bit)
      return (n >= 0 && n % 65 == 0) ? 1.0 : -1.0;
    return prbs[n % 127] ? 1.0 : -1.0;
  endfunction

  function automatic real summer(input real t);
    longint first;
    real sum;
    first = $rtoi($floor(t)) - 13;
    sum = 0.0;
    for (longint n = first; n < first + TABLE_UI; n++)
      sum += symbol(n) * pulse(t - n);
    return sum;
  endfunction

  // CONTROLS BACK TO CODES
  function automatic int decode(input logic [15:0] therm, input logic sign_i, input logic sign_q);
    int units, quadrant;
    units = $countones(therm);
    quadrant = sign_q ? (sign_i ? 0 : 1) : (sign_i ? 3 : 2);
    return (quadrant * 16 + (quadrant % 2 == 0 ? units : 16 - units)) % 64;
  endfunction

  // RECEIVER
  real    data_phase = 0.0, edge_phase = 0.5;   // UI, unwrapped
  int     data_code_last = 0, edge_code_last = 16;
  logic [17:0] data_controls_last, edge_controls_last;
  int     control_faults = 0, code_jumps = 0, sign_steps = 0;
  longint word_index = 0;
  bit     decided [256];
  int     noise_seed;

  function automatic real gaussian();
    return noise * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
  endfunction

  function automatic int tap_weight(input logic sign, input logic [4:0] magnitude);
    return sign ? int'(magnitude) : -int'(magnitude);
  endfunction

  function automatic int code_step(input int now, input int last);
    int delta;
    delta = (now - last + 64) % 64;
    return delta == 63 ? -1 : delta;
  endfunction

  task automatic sample_word();
    int  data_code, edge_code, step, weight_a, weight_b;
    real t, y;
    longint n;
    logic [17:0] data_controls, edge_controls;
    logic [15:0] data_units, edge_units;

    data_controls = {data_sign_q, data_sign_i, data_therm};
    edge_controls = {edge_sign_q, edge_sign_i, edge_therm};
    // one unit a step; a sign may only flip with it on the step into a quadrant
    data_units = data_therm ^ data_controls_last[15:0];
    edge_units = edge_therm ^ edge_controls_last[15:0];
    if ($countones(data_units) > 1) control_faults++;
    if ($countones(edge_units) > 1) control_faults++;
    if (data_controls[17:16] != data_controls_last[17:16]) sign_steps++;
    if (edge_controls[17:16] != edge_controls_last[17:16]) sign_steps++;
    data_controls_last = data_controls;
    edge_controls_last = edge_controls;

    data_code = decode(data_therm, data_sign_i, data_sign_q);
    edge_code = decode(edge_therm, edge_sign_i, edge_sign_q);
    step = code_step(data_code, data_code_last);
    if (step > 1) code_jumps++;
    data_phase += step / 32.0;
    step = code_step(edge_code, edge_code_last);
    if (step > 1) code_jumps++;
    edge_phase += step / 32.0;
    data_code_last = data_code;
    edge_code_last = edge_code;

    weight_a = tap_weight(tapa_sign, tapa_mag);
    weight_b = tap_weight(tapb_sign, tapb_mag);

    for (int i = 0; i < 64; i++) begin
      n = word_index * 64 + i;
      t = n * (1.0 + ppm * 1.0e-6) + data_phase - delay;
      y = summer(t) + gaussian();
      if (n >= 8) begin
        y += weight_a * TAP_GAIN * (decided[(n - tapa_pos - 2) % 256] ? 1.0 : -1.0);
        y += weight_b * TAP_GAIN * (decided[(n - tapb_pos - 2) % 256] ? 1.0 : -1.0);
      end
      data_word[i] = y > 0.0;
      decided[n % 256] = y > 0.0;
      if (i % 2 == 0)
        error_word[i / 2] = y > tap_weight(th_sign, th_mag) * THRESHOLD_STEP;
      t = n * (1.0 + ppm * 1.0e-6) + edge_phase - delay;
      edge_word[i] = summer(t) + gaussian() > 0.0;
    end
    word_index++;
  endtask

  // REGISTER ACCESS
  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    reg_addr = address;
    #0.1;
    value = reg_rdata;
  endtask

  // RUN
  int state, state_last = -1, mission_words = 0;
  logic [15:0] value, status_value;

  initial begin
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("delay=%f", delay));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("seed=%d", seed));
    noise_seed = seed;

    for (int j = 0; j < TABLE_STEPS * TABLE_UI; j++)
      pulse_table[j] = gain * shape(TABLE_FIRST + real'(j) / TABLE_STEPS);
    for (int j = 0; j < 127; j++) begin
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      prbs[j] = lfsr[0];
    end
    data_controls_last = {2'b11, 16'd0};
    edge_controls_last = {2'b10, 16'hFFFF};

    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write(4'h0, 16'h0001);

    for (int w = 0; w < words; w++) begin
      @(posedge clk);
      #0.5 sample_word();
      #0.5 read(4'h8, status_value);
      state = int'(status_value[3:0]);
      if (state != state_last) begin
        $display("word %6d  state %0d  status %0d  data code %0d  edge code %0d", w, state,
                 status_value[7:4], data_code_last, edge_code_last);
        if (state == 9)
          switch_bit = longint'((w + 40) * 64);
        state_last = state;
      end
      if (state >= 9 && w % 256 == 0)
        $display("word %6d  codes %2d %2d  prbs lock %0d  taps k=%0d %3d  k=%0d %3d  threshold %3d",
                 w, data_code_last, edge_code_last, status_value[8], tapa_pos + 2,
                 tap_weight(tapa_sign, tapa_mag), tapb_pos + 2, tap_weight(tapb_sign, tapb_mag),
                 tap_weight(th_sign, th_mag));
      if (state == 12 || state == 13)
        mission_words++;
      if (mission_words == 3000)
        break;
    end

    // REPORT
    read(4'h8, value);
    $display("status %0d  state %0d  prbs lock %0d  trained %0d", value[7:4], value[3:0], value[8], value[9]);
    read(4'h9, value);
    $display("prbs errors %0d", value);
    read(4'hA, value);
    $display("mean code x64 %0d (%.2f)", value, value / 64.0);
    read(4'hB, value);
    $display("mean tap A k=%0d weight x16 %0d", value[13:12] + 2, $signed(value[11:0]));
    read(4'hC, value);
    $display("mean tap B k=%0d weight x16 %0d", value[13:12] + 2, $signed(value[11:0]));
    read(4'hD, value);
    $display("mean threshold x16 %0d", $signed(value));
    $display("taps now A k=%0d %0d  B k=%0d %0d  threshold %0d", tapa_pos + 2, tap_weight(tapa_sign, tapa_mag),
             tapb_pos + 2, tap_weight(tapb_sign, tapb_mag), tap_weight(th_sign, th_mag));
    $display("ideal taps -h[2..5] / tap gain: %.1f %.1f %.1f %.1f",
             -pulse(2.0) / TAP_GAIN, -pulse(3.0) / TAP_GAIN, -pulse(4.0) / TAP_GAIN, -pulse(5.0) / TAP_GAIN);
    $display("unit faults %0d  sign steps %0d  code jumps %0d", control_faults, sign_steps, code_jumps);
    for (int select = 0; select < 16; select++) begin
      if (select <= 9 || select == 15) begin
        write(4'hF, 16'(select));
        read(4'hE, value);
        $display("pulse select %2d  crossing %0d  value %.2f codes", select, value[15],
                 $signed(value[11:0]) / 32.0);
      end
    end
    $finish;
  end

endmodule
