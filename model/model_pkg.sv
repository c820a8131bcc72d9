// Shared constants, parameter access, filters and random numbers of the lane model.
package model_pkg;

  import "DPI-C" function int  model_load(input string path);
  import "DPI-C" function int  model_count(input string name);
  import "DPI-C" function real model_value(input string name, input int index);
  import "DPI-C" function real model_scalar(input string name, input real delta_kelvin, input real supply_step);
  import "DPI-C" function void model_print_coefficients();
  import "DPI-C" function real model_plusarg(input string name, input real fallback);
  import "DPI-C" function real model_seconds();

  localparam int WORD = 64;
  localparam int CODES = 64;
  localparam int SPAN = 48;              // UI of pulse response summed symbol by symbol
  localparam int TAIL = 128;             // symbols whose mean weights the rest of the response

  typedef enum int {SILENT, TRAINING, PRBS} pattern_t;

  // CONDITIONS
  // Set by the bench, read by the front end. Temperature is an offset from the
  // parameter file's own corner, the rail step relative (-0.05 for a 5 % drop).
  real      delta_kelvin = 0.0;
  real      supply_step = 0.0;
  real      ppm = 0.0;
  real      launch = 0.0;                // far-end launch time of symbol 0, s
  real      noise_rms = 0.0;
  real      rj_rms = 0.0;
  pattern_t pattern = SILENT;
  int       period = 65;
  real      one_level = 1.0;             // level of the training '1', -1 being the '0'
  real      vdc_target = 0.0;            // summer V_DC forced by scaling, 0 keeps the file's

  // DESERIALISER
  // Whole words between the model's samples and the logic's ports: the CML 1:4, cml2cmos, the
  // CMOS 1:4 and the registered 2:1 gearbox. Two words until those blocks are built and their
  // latency is measured.
  localparam int DESER_WORDS = 2;
  localparam int DESER_MAX = 8;
  int       deser_words = DESER_WORDS;

  // LATCH OFFSETS
  // Untrimmed input offsets in V, each latch its own, added to the file's nominal
  // sampler.offset (data and edge latches) or to the threshold DAC's level (error latch).
  real      offset_even = 0.0;           // data latch on CKD, the error latch's partner
  real      offset_odd = 0.0;            // data latch on CKDB
  real      offset_edge_even = 0.0;
  real      offset_edge_odd = 0.0;
  real      offset_error = 0.0;

  function automatic real scalar(string name);
    return model_scalar(name, delta_kelvin, supply_step);
  endfunction

  function automatic real vector_value(string name, int index);
    return model_value(name, index);
  endfunction

  // FILTERS
  // First-order sections by the bilinear transform: (1 + s/zero) / (1 + s/pole).
  // A zero of 0 means no zero.
  function automatic void section(ref real wave[], input real zero, input real pole, input real step);
    real k, b0, b1, a0, a1, x_last, y_last, x;
    // The bilinear transform folds a corner above Nyquist into a slowly decaying ring
    assert (pole > 0.0 && pole < 0.25 / step && zero < 0.25 / step)
      else $fatal(1, "filter corners %g and %g Hz must lie below a quarter of 1/pad.dt", zero, pole);
    k  = 2.0 / step;
    b0 = 1.0 + (zero > 0.0 ? k / (2.0 * 3.141592653589793 * zero) : 0.0);
    b1 = 1.0 - (zero > 0.0 ? k / (2.0 * 3.141592653589793 * zero) : 0.0);
    a0 = 1.0 + k / (2.0 * 3.141592653589793 * pole);
    a1 = 1.0 - k / (2.0 * 3.141592653589793 * pole);
    x_last = 0.0;
    y_last = 0.0;
    foreach (wave[i]) begin
      x = wave[i];
      wave[i] = (b0 * x + b1 * x_last - a1 * y_last) / a0;
      x_last = x;
      y_last = wave[i];
    end
  endfunction

  // RANDOM NUMBERS
  // xorshift64* with Box-Muller, so a seed gives the same run on every host.
  longint unsigned random_state = 64'h2545F4914F6CDD1D;
  real             spare = 0.0;
  bit              has_spare = 1'b0;

  function automatic void seed(longint unsigned value);
    random_state = value ^ 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 64'h2545F4914F6CDD1D;
    has_spare = 1'b0;
  endfunction

  function automatic real uniform();
    longint unsigned x;
    x = random_state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    random_state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.141592653589793 * uniform();
    spare = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  // PRBS7, x^7 + x^6 + 1, as lestap.measure.prbs7 from state 0x7F
  function automatic bit prbs7_next(ref logic [6:0] state);
    bit value;
    value = state[6] ^ state[5];
    state = {state[5:0], value};
    return value;
  endfunction

endpackage
