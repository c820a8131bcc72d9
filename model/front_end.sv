// Summer, taps and samplers of the lane, evaluated at the sampling instants only.
module front_end import model_pkg::*; (
  input  logic        clk,
  input  logic        run,
  input  logic [5:0]  data_code,
  input  logic [5:0]  edge_code,
  input  logic [2:0]  boost1,
  input  logic [2:0]  boost2,
  input  logic [1:0]  tapa_pos,
  input  logic [1:0]  tapb_pos,
  input  logic        tapa_sign,
  input  logic        tapb_sign,
  input  logic [4:0]  tapa_mag,
  input  logic [4:0]  tapb_mag,
  input  logic        th_sign,
  input  logic [4:0]  th_mag,
  output logic [63:0] data_word,
  output logic [63:0] edge_word,
  output logic [31:0] error_word
);

  localparam int BUFFER = 1024;          // symbols kept, a power of two above SPAN + TAIL + WORD
  localparam real PI = 3.141592653589793;

  // PARAMETERS AT THE PRESENT CONDITIONS
  real ui, step, origin, vdc;
  real tap_gain, tap_settled, threshold_step, offset, insertion, clk_to_q;
  real limit;                            // summer output swing limit, V: the data path compresses as tanh
  real phase_table[CODES];
  int  per_ui;                           // table steps in a UI
  real pad[];                            // pad.pulse
  real response[];                       // summer response to one +1 symbol, from its launch plus origin
  int  first;                            // index where the summed span starts
  int  peak;                             // index of the cursor's peak
  real tail[];                           // response beyond the span, summed over every later UI
  int  built_boost1 = -1, built_boost2 = -1;
  real built_kelvin = 0.0, built_supply = 0.0;
  int  rebuilds = 0;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real value_at(real index);
    int  whole;
    real fraction;
    whole = $rtoi($floor(index));
    fraction = index - whole;
    if (whole < 0 || whole + 1 >= response.size()) return 0.0;
    return response[whole] * (1.0 - fraction) + response[whole + 1] * fraction;
  endfunction

  function automatic void rebuild(int code1, int code2);
    int  count, extra, size;
    real largest, sum, scale;
    int  codes[2];

    ui   = scalar("ui");
    step = scalar("pad.dt");
    per_ui = $rtoi(ui / step + 0.5);
    assert (per_ui * step > ui * 0.999999 && per_ui * step < ui * 1.000001)
      else $fatal(1, "pad.dt must divide the UI");

    // Pad pulse, then room for the filters to settle
    if (pad.size() == 0) begin
      pad = new[model_count("pad.pulse")];
      foreach (pad[i]) pad[i] = vector_value("pad.pulse", i);
    end
    count = pad.size();
    extra = $rtoi(2e-9 / step);
    size  = count + extra;
    response = new[size];
    foreach (response[i]) response[i] = i < count ? pad[i] : 0.0;

    // CTLE stages, then summer
    codes[0] = code1;
    codes[1] = code2;
    foreach (codes[stage]) begin
      real gain, zero, pole1, pole2;
      gain  = scalar($sformatf("ctle.%0d.gain", codes[stage]));
      zero  = scalar($sformatf("ctle.%0d.zero", codes[stage]));
      pole1 = scalar($sformatf("ctle.%0d.pole1", codes[stage]));
      pole2 = scalar($sformatf("ctle.%0d.pole2", codes[stage]));
      section(response, zero, pole1, step);
      section(response, 0.0, pole2, step);
      foreach (response[i]) response[i] *= gain;
    end
    section(response, 0.0, scalar("summer.pole"), step);
    scale = scalar("summer.gain");
    origin = scalar("delay.pad_to_summer");
    limit  = scalar("summer.limit");
    assert (limit > 0.0) else $fatal(1, "summer.limit must be above zero");

    sum = 0.0;
    foreach (response[i]) sum += response[i];
    vdc = sum * scale * step / ui;
    // A V_DC asked for is the summer's own level, so the linear one lies under the compression
    if (vdc_target > 0.0) begin
      real linear;
      assert (vdc_target < limit) else $fatal(1, "V_DC of %.3f V is beyond summer.limit", vdc_target);
      linear = limit * $atanh(vdc_target / limit);
      scale *= linear / vdc;
      vdc = linear;
    end
    foreach (response[i]) response[i] *= scale;

    // Span from a UI before the first visible response
    largest = 0.0;
    peak = 0;
    foreach (response[i]) if (response[i] > largest) begin
      largest = response[i];
      peak = i;
    end
    first = 0;
    while (first < peak && response[first] < 1e-3 * largest && response[first] > -1e-3 * largest) first++;
    first = first > per_ui ? first - per_ui : 0;
    assert (first + (SPAN + 1) * per_ui + 2 < size)
      else $fatal(1, "pad.pulse is shorter than the %0d UI span", SPAN);

    tail = new[per_ui + 2];
    foreach (tail[f]) begin
      tail[f] = 0.0;
      for (int index = first + SPAN * per_ui + f; index < size; index += per_ui)
        tail[f] += response[index];
    end

    // Taps, samplers and clock
    tap_gain       = scalar("tap.gain");
    tap_settled    = scalar("tap.settled");
    threshold_step = scalar("threshold.step");
    offset         = scalar("sampler.offset");
    insertion      = scalar("clock.insertion");
    clk_to_q       = scalar("clock.clk_to_q");
    assert (model_count("interp.phase") == CODES) else $fatal(1, "interp.phase needs %0d values", CODES);
    foreach (phase_table[c]) phase_table[c] = vector_value("interp.phase", c);

    built_boost1 = code1;
    built_boost2 = code2;
    built_kelvin = delta_kelvin;
    built_supply = supply_step;
    rebuilds++;
  endfunction

  // Large signal: the CTLE stages and the summer's gm pair run out of tail current at the
  // top of a boosted edge. The linear sum is taken through limit * tanh(sum / limit), which
  // keeps its sign and its small-signal gain; the tap currents add after it, in the load.
  function automatic real compressed(real linear);
    return limit * $tanh(linear / limit);
  endfunction

  // Slope of the compression at a linear level
  function automatic real slope_at(real linear);
    real t;
    t = $tanh(linear / limit);
    return 1.0 - t * t;
  endfunction

  // Response at a time after the cursor's peak, s
  function automatic real pulse_at(real time_from_peak);
    return value_at(peak + time_from_peak / step);
  endfunction

  function automatic real tail_at(real index);
    int  whole;
    real fraction;
    whole = $rtoi($floor(index));
    fraction = index - whole;
    if (whole < 0) return tail[0];
    if (whole + 1 >= tail.size()) return tail[tail.size() - 1];
    return tail[whole] * (1.0 - fraction) + tail[whole + 1] * fraction;
  endfunction

  // '1' window of an isolated training pulse on the '0' baseline at a '1' level, in UI
  function automatic real one_window(real level);
    int above = 0;
    for (int i = first; i < first + SPAN * per_ui; i++)
      if ((level + 1.0) * response[i] - vdc > 0.0) above++;
    return above * step / ui;
  endfunction

  // Rising and falling zero crossings of an isolated training pulse, from its peak in s
  function automatic void crossings(real level, output real rising, output real falling);
    int i;
    i = peak;
    while (i > first && (level + 1.0) * response[i] - vdc > 0.0) i--;
    rising = (i - peak) * step;
    i = peak;
    while (i < response.size() - 1 && (level + 1.0) * response[i] - vdc > 0.0) i++;
    falling = (i - peak) * step;
  endfunction

  // '1' level that gives an isolated pulse the window asked for, below the data's '1' for a
  // narrower window and above it for a wider one
  function automatic real level_for_window(real window);
    real low = -1.0, high = 1.0, middle;
    if (one_window(high) == window) return high;
    if (one_window(high) < window) begin
      low = 1.0;
      high = 2.0;
      while (one_window(high) <= window) begin
        assert (high < 64.0) else $fatal(1, "no '1' level gives a window of %.2f UI", window);
        low = high;
        high = 2.0 * high;
      end
    end
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (one_window(middle) > window) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // FAR END
  // Symbol j leaves at launch + j UI of the far end's own clock.
  real        symbols[BUFFER];
  longint     generated = 0;
  logic [6:0] prbs_state = 7'h7F;

  function automatic real symbol(longint j);
    if (j < 0) return pattern == SILENT ? 0.0 : -1.0;
    while (generated <= j) begin
      real level;
      case (pattern)
        SILENT:   level = 0.0;
        TRAINING: level = generated % period == 0 ? one_level : -1.0;
        default:  level = prbs7_next(prbs_state) ? 1.0 : -1.0;
      endcase
      symbols[int'(generated) & (BUFFER - 1)] = level;
      generated++;
    end
    assert (j > generated - BUFFER) else $fatal(1, "symbol %0d has left the buffer", j);
    return symbols[int'(j) & (BUFFER - 1)];
  endfunction

  // SAMPLING INSTANTS
  // Codes are unwrapped, so that the phase moves on smoothly over the 64-code wrap.
  longint data_unwrapped, edge_unwrapped;
  bit     tracking = 1'b0;
  longint sample_index = 0;              // receiver bit at the start of the next word

  function automatic longint wrap_step(int difference);
    int d;
    d = difference % CODES;
    if (d < 0) d += CODES;
    return d >= CODES / 2 ? d - CODES : d;
  endfunction

  function automatic real phase_of(longint unwrapped);
    longint turns;
    int     code;
    turns = unwrapped >= 0 ? unwrapped / CODES : -((-unwrapped + CODES - 1) / CODES);
    code  = int'(unwrapped - turns * CODES);
    return phase_table[code] + turns * 2.0 * ui;
  endfunction

  // ROWS
  // The response at one phase, every UI along the span, with its slope; samples of a word
  // sit within picoseconds of that phase and are taken to first order.
  real row_data[SPAN], slope_data[SPAN], row_edge[SPAN], slope_edge[SPAN];
  real tail_data, tail_edge, phase_data, phase_edge;

  function automatic void make_row(real phase, real ui_far, output real row[SPAN],
                                   output real slope[SPAN], output real tail_value);
    real index;
    for (int k = 0; k < SPAN; k++) begin
      index = first + (phase + k * ui_far) / step;
      row[k] = value_at(index);
      slope[k] = (value_at(index + 1.0) - value_at(index - 1.0)) / (2.0 * step);
    end
    tail_value = tail_at(phase / step);
  endfunction

  // Time since the span start of symbol 0
  function automatic real span_time(real instant);
    return instant - launch - origin - first * step;
  endfunction

  function automatic real summer_from_row(real instant, real phase, real ui_far, const ref real row[SPAN],
                                          const ref real slope[SPAN], input real tail_value, input real tail_mean);
    longint j;
    real    delta, value, u;
    u = span_time(instant);
    j = longint'($floor((u - phase) / ui_far + 0.5));
    delta = u - phase - j * ui_far;
    value = tail_mean * tail_value + symbol(j) * (row[0] + delta * slope[0]);
    if (j - SPAN < 0) begin
      for (int k = 1; k < SPAN; k++) value += symbol(j - k) * (row[k] + delta * slope[k]);
    end else begin
      for (int k = 1; k < SPAN; k++) value += symbols[int'(j - k) & (BUFFER - 1)] * (row[k] + delta * slope[k]);
    end
    return value;
  endfunction

  // Direct sum, for checks of the row evaluation
  function automatic real summer_direct(real instant, real ui_far);
    longint j;
    real    u, value, mean;
    u = span_time(instant);
    j = longint'($floor(u / ui_far));
    value = tail_mean_at(instant, ui_far) * tail_at((u - j * ui_far) / step);
    for (int k = 0; k < SPAN; k++) value += symbol(j - k) * value_at(first + (u - (j - k) * ui_far) / step);
    return value;
  endfunction

  function automatic real tail_mean_at(real instant, real ui_far);
    longint j;
    real    sum = 0.0;
    j = longint'($floor(span_time(instant) / ui_far));
    for (int k = SPAN; k < SPAN + TAIL; k++) sum += symbol(j - k);
    return sum / TAIL;
  endfunction

  // TAPS
  int  position_a, position_b, weight_a, weight_b, threshold;
  real past[8];                          // past[m] is the decision of bit n - 1 - m, +-1

  always_comb begin
    position_a = tapa_pos + 2;
    position_b = tapb_pos + 2;
    weight_a   = tapa_sign ? int'(tapa_mag) : -int'(tapa_mag);
    weight_b   = tapb_sign ? int'(tapb_mag) : -int'(tapb_mag);
    threshold  = th_sign ? int'(th_mag) : -int'(th_mag);
  end

  // Tap current at the sampling instant of bit n, or of n + 1 with ahead set
  function automatic real taps(bit ahead);
    real value = 0.0;
    int  shift;
    shift = ahead ? 1 : 0;
    value += weight_a * (tap_settled * past[position_a - 1 - shift] + (1.0 - tap_settled) * past[position_a - shift]);
    value += weight_b * (tap_settled * past[position_b - 1 - shift] + (1.0 - tap_settled) * past[position_b - shift]);
    return tap_gain * value;
  endfunction

  // Even bits of a word, and of the frozen stretch, go to the CKD latch; a negative
  // index keeps its parity under %.
  function automatic real data_offset(longint bit_index);
    return offset + (bit_index % 2 == 0 ? offset_even : offset_odd);
  endfunction

  // DESERIALISER
  // Entry m holds the word computed m clock edges ago, entry 0 this edge's.
  logic [63:0] data_line[DESER_MAX + 1] = '{default: '0};
  logic [63:0] edge_line[DESER_MAX + 1] = '{default: '0};
  logic [31:0] error_line[DESER_MAX + 1] = '{default: '0};

  // WORD
  real ppm_last = 0.0;
  // With checking_bits set, every data decision is compared with the symbol whose cursor
  // is nearest its instant, independently of the logic's PRBS checker.
  bit     checking_bits = 1'b0;
  longint bits_checked = 0, bit_errors = 0;
  bit  debug = 1'b0;                    // checks bit 0 of every word against the direct sum
  real row_error;
  real sampling_offset;                  // data instant of the word's middle bit from the cursor peak, s

  always @(posedge clk) begin
    real ui_far, reference, data_instant, tail_mean_data, tail_mean_edge, instant, value, edge_value, noise;
    logic [63:0] data_bits, edge_bits;
    logic [31:0] error_bits;

    if (built_boost1 != boost1 || built_boost2 != boost2 || magnitude(delta_kelvin - built_kelvin) > 0.5
        || magnitude(supply_step - built_supply) > 1e-3)
      rebuild(boost1, boost2);

    if (!run || !tracking) begin
      data_unwrapped = run ? data_code : 0;
      edge_unwrapped = run ? data_unwrapped + wrap_step(int'(edge_code) - int'(data_code)) : CODES / 4;
      tracking = run;
    end else begin
      data_unwrapped += wrap_step(int'(data_code) - int'(data_unwrapped % CODES));
      edge_unwrapped += wrap_step(int'(edge_code) - int'(edge_unwrapped % CODES));
    end

    // A new frequency offset keeps the far end's phase: launch moves so that the symbol
    // now arriving keeps its time, rather than every symbol moving by j times the UI change.
    ui_far = ui / (1.0 + ppm * 1e-6);
    reference = (sample_index + WORD / 2) * ui + phase_of(data_unwrapped) + insertion;
    if (ppm != ppm_last) begin
      real ui_old;
      ui_old = ui / (1.0 + ppm_last * 1e-6);
      launch += $floor(span_time(reference) / ui_old) * (ui_old - ui_far);
      ppm_last = ppm;
    end
    phase_data = span_time(reference) - $floor(span_time(reference) / ui_far) * ui_far;
    make_row(phase_data, ui_far, row_data, slope_data, tail_data);
    tail_mean_data = tail_mean_at(reference, ui_far);
    sampling_offset = (first - peak) * step + phase_data;
    sampling_offset -= $floor(sampling_offset / ui_far + 0.5) * ui_far;
    reference = (sample_index + WORD / 2) * ui + phase_of(edge_unwrapped) + insertion;
    phase_edge = span_time(reference) - $floor(span_time(reference) / ui_far) * ui_far;
    make_row(phase_edge, ui_far, row_edge, slope_edge, tail_edge);
    tail_mean_edge = tail_mean_at(reference, ui_far);

    for (int i = 0; i < WORD; i++) begin
      // Data and error samplers share CKD
      instant = (sample_index + i) * ui + phase_of(data_unwrapped) + insertion + rj_rms * gaussian();
      noise = noise_rms * gaussian();
      data_instant = instant;
      value = compressed(summer_from_row(instant, phase_data, ui_far, row_data, slope_data, tail_data,
                                         tail_mean_data)) + taps(1'b0) + noise;
      if (i % 2 == 0) error_bits[i / 2] = value - offset_error > threshold * threshold_step;

      // Edge samplers on CKE, with the taps halfway through their step
      instant = (sample_index + i) * ui + phase_of(edge_unwrapped) + insertion + rj_rms * gaussian();
      edge_value = compressed(summer_from_row(instant, phase_edge, ui_far, row_edge, slope_edge, tail_edge,
                                              tail_mean_edge)) + 0.5 * (taps(1'b0) + taps(1'b1)) + noise_rms * gaussian();
      edge_bits[i] = edge_value - offset - (i % 2 == 0 ? offset_edge_even : offset_edge_odd) > 0.0;

      data_bits[i] = value - data_offset(i) > 0.0;
      if (checking_bits) begin
        longint sent;
        sent = longint'($floor((span_time(data_instant) - (peak - first) * step) / ui_far + 0.5));
        bits_checked++;
        if ((symbol(sent) > 0.0) != data_bits[i]) bit_errors++;
      end
      if (debug && i == 0) row_error = value - taps(1'b0) - noise - compressed(summer_direct(data_instant, ui_far));
      for (int m = 7; m > 0; m--) past[m] = past[m - 1];
      past[0] = data_bits[i] ? 1.0 : -1.0;
    end

    sample_index += WORD;
    for (int m = DESER_MAX; m > 0; m--) begin
      data_line[m]  = data_line[m - 1];
      edge_line[m]  = edge_line[m - 1];
      error_line[m] = error_line[m - 1];
    end
    data_line[0]  = data_bits;
    edge_line[0]  = edge_bits;
    error_line[0] = error_bits;
    data_word  <= data_line[deser_words];
    edge_word  <= edge_line[deser_words];
    error_word <= error_line[deser_words];
  end

  // FROZEN CODES
  // The summer over a PRBS7 stretch with fixed codes and taps, no noise, no jitter and no
  // frequency offset, for comparison with the transistor lane. Symbol j of the stretch is
  // bit first + j of lestap.measure.prbs7, launched at j UI, and sampled at the data code's
  // instant nearest its cursor. Rows hold bit index, bit sent, summer at the data instant
  // and the decision. With a waveform step above zero the summer is also written on that
  // grid against the time from the first bit's launch, taps stepping clk_to_q after CKD
  // with the settling that the settled fraction implies.
  function automatic real frozen_eye(real code, int tap_a, real tap_a_weight, int tap_b, real tap_b_weight,
                                     int first_bit, int bits, string sample_path, string wave_path, real wave_step);
    int         preamble, handle, code_low;
    real        prbs[127], stretch[], decided[], phase, value, lowest_one, highest_zero, tau;
    logic [6:0] state;
    state = 7'h7F;
    foreach (prbs[i]) prbs[i] = prbs7_next(state) ? 1.0 : -1.0;

    preamble = SPAN + TAIL + 8;
    stretch = new[preamble + bits];
    foreach (stretch[j]) stretch[j] = prbs[((first_bit + j - preamble) % 127 + 127) % 127];
    decided = new[preamble + bits];

    code_low = $rtoi($floor(code));
    phase = phase_of(code_low) + (code - code_low) * (phase_of(code_low + 1) - phase_of(code_low)) + insertion;
    phase += ui * $floor((peak * step + origin - phase) / ui + 0.5);
    lowest_one = 1e9;
    highest_zero = -1e9;
    if (sample_path != "") handle = $fopen(sample_path, "w");
    for (int j = 0; j < preamble + bits; j++) begin
      value = compressed(frozen_summer((j - preamble) * ui + phase, stretch, preamble));
      for (int k = 2; k <= 5; k++) begin
        real weight;
        weight = (k == tap_a ? tap_a_weight : 0.0) + (k == tap_b ? tap_b_weight : 0.0);
        if (j - k - 1 >= 0)
          value += tap_gain * weight * (tap_settled * decided[j - k] + (1.0 - tap_settled) * decided[j - k - 1]);
      end
      decided[j] = value - data_offset(first_bit + j - preamble) > 0.0 ? 1.0 : -1.0;
      if (j >= preamble) begin
        if (stretch[j] > 0.0 && value < lowest_one) lowest_one = value;
        if (stretch[j] < 0.0 && value > highest_zero) highest_zero = value;
        if (sample_path != "")
          $fwrite(handle, "%0d %0d %.6e %0d\n", first_bit + j - preamble, stretch[j] > 0.0, value, decided[j] > 0.0);
      end
    end
    if (sample_path != "") $fclose(handle);

    if (wave_path != "" && wave_step > 0.0) begin
      tau = tap_settled < 1.0 ? (ui - clk_to_q) / -$ln(1.0 - tap_settled) : 1e-3 * step;
      handle = $fopen(wave_path, "w");
      for (real t = phase - 0.5 * ui; t < phase + (bits - 0.5) * ui; t += wave_step) begin
        int  n;
        real since;
        // The tap for bit n starts its step clk_to_q after the sample of bit n - 1
        n = $rtoi($floor((t - phase) / ui)) + 1;   // next bit sampled
        since = t - (phase + (n - 1) * ui) - clk_to_q;
        if (since < 0.0) begin
          n--;
          since += ui;
        end
        value = compressed(frozen_summer(t, stretch, preamble));
        for (int k = 2; k <= 5; k++) begin
          real weight, old_level, new_level;
          weight = (k == tap_a ? tap_a_weight : 0.0) + (k == tap_b ? tap_b_weight : 0.0);
          new_level = decided[preamble + n - k];
          old_level = decided[preamble + n - k - 1];
          value += tap_gain * weight * (new_level + (old_level - new_level) * $exp(-since / tau));
        end
        $fwrite(handle, "%.6e %.6e\n", t, value);
      end
      $fclose(handle);
    end
    return lowest_one - highest_zero;
  endfunction

  function automatic real frozen_summer(real instant, const ref real stretch[], input int preamble);
    real u, phase, value, mean;
    longint j;
    u = instant - origin - first * step + preamble * ui;
    j = longint'($floor(u / ui));
    phase = u - j * ui;
    mean = 0.0;
    for (int k = SPAN; k < SPAN + TAIL; k++) mean += j - k >= 0 ? stretch[j - k] : -1.0;
    value = mean / TAIL * tail_at(phase / step);
    for (int k = 0; k < SPAN; k++)
      if (j - k >= 0 && j - k < stretch.size()) value += stretch[j - k] * value_at(first + (phase + k * ui) / step);
    return value;
  endfunction

endmodule
