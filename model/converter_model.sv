`timescale 1ns / 1ps

// Real-number model of the converter around the RTL correction stage.
// Each of the 21 comparators sees the DC transfer of its own preamplifier, taken from a block
// run at the corner, evaluated on the input a comparator delay earlier and passed through one
// pole. It decides on the sign at the latches' sampling instant, the coarse comparators shifted
// by the coarse-to-fine delay under test. The decisions go through rtl/correction.sv, and an
// uncorrected code is kept beside it for comparison.
module converter_model;

  localparam int COMPARATORS = 21;
  localparam int FINE = 16;
  localparam int MAX_TABLE = 1024;
  localparam int MAX_CROSSINGS = 8;
  localparam int MAX_SAMPLES = 4200;
  localparam int STEPS = 16;
  localparam int WARMUP = 16;
  localparam real PI = 3.14159265358979;

  // block parameters
  real transfer[COMPARATORS][MAX_TABLE];
  real pole[COMPARATORS];
  real delay[COMPARATORS];
  int  crossing_count[COMPARATORS];
  real crossing_level[COMPARATORS][MAX_CROSSINGS];
  real extra_rising[COMPARATORS][MAX_CROSSINGS];
  real extra_falling[COMPARATORS][MAX_CROSSINGS];
  int  table_points;
  real table_first;
  real table_step;
  real noise_rms;
  real aperture;

  // stimulus
  real sample_period = 2.5;
  real frequency;
  real amplitude = 0.396;
  int  samples;

  // decisions and codes, one entry per sample including the warm-up
  logic [COMPARATORS-1:0] decision[MAX_SAMPLES];
  real                    noise[COMPARATORS][MAX_SAMPLES];
  int                     corrected[MAX_SAMPLES];
  int                     uncorrected[MAX_SAMPLES];
  int                     flagged;

  // correction stage
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] d = '0;
  logic [5:0]  code;
  logic        flag;

  correction stage (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (d),
      .code (code),
      .flag (flag)
  );

  // parameter file
  // Header: comparators, points, first input (V), input step (V), noise (V rms at the input)
  // and the latch aperture (s). Then for each comparator its pole (s), its delay (s) and the
  // number of its thresholds, one line per threshold with its level (V) and its extra delay
  // (s) for a rising and a falling input, and its transfer in volts.
  task automatic load(input string path);
    int file, count, read;
    real value, level, rising, falling;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    read = $fscanf(file, "%d %d %g %g %g %g", count, table_points, table_first, table_step, noise_rms, value);
    aperture = value * 1e9;
    if (read != 6 || count != COMPARATORS || table_points < 2 || table_points > MAX_TABLE)
      $fatal(1, "model: %s has a bad header", path);
    for (int k = 0; k < COMPARATORS; k++) begin
      read = $fscanf(file, "%g", value);
      pole[k] = value * 1e9;
      read += $fscanf(file, "%g", value);
      delay[k] = value * 1e9;
      read += $fscanf(file, "%d", crossing_count[k]);
      if (read != 3 || crossing_count[k] < 0 || crossing_count[k] > MAX_CROSSINGS)
        $fatal(1, "model: %s has a bad line for comparator %0d", path, k);
      for (int m = 0; m < crossing_count[k]; m++) begin
        read = $fscanf(file, "%g %g %g", level, rising, falling);
        if (read != 3) $fatal(1, "model: %s has a bad threshold line for comparator %0d", path, k);
        crossing_level[k][m] = level;
        extra_rising[k][m] = rising * 1e9;
        extra_falling[k][m] = falling * 1e9;
      end
      read = 0;
      for (int i = 0; i < table_points; i++) begin
        read += $fscanf(file, "%g", value);
        transfer[k][i] = value;
      end
      if (read != table_points) $fatal(1, "model: %s ends inside comparator %0d", path, k);
    end
    $fclose(file);
  endtask

  // ideal tables: each comparator crosses at its own thresholds, with no pole, delay or noise
  task automatic load_ideal();
    real position;
    table_points = 801;
    table_first = -0.5;
    table_step = 0.00125;
    noise_rms = 0.0;
    aperture = 0.0;
    for (int k = 0; k < COMPARATORS; k++) begin
      pole[k] = 0.0;
      delay[k] = 0.0;
      crossing_count[k] = 0;
      for (int i = 0; i < table_points; i++) begin
        position = (table_first + i * table_step + 0.4) / 0.0125;
        if (k < FINE) transfer[k][i] = $sin(PI * (position - 8 - k) / 16);
        else if (k == 16) transfer[k][i] = $sin(PI * (position - 8) / 16);
        else if (k == 17) transfer[k][i] = $sin(PI * position / 16);
        else if (k == 18) transfer[k][i] = 16 - ((position > 32) ? position - 32 : 32 - position);
        else if (k == 19) transfer[k][i] = position - 32;
        else transfer[k][i] = 32 - ((position > 32) ? position - 32 : 32 - position);
      end
    end
  endtask

  // input and transfer
  function automatic real input_at(input real time_ns);
    return amplitude * $sin(2 * PI * frequency * time_ns);
  endfunction

  function automatic real transfer_at(input int k, input real volts);
    real place, fraction;
    int index;
    place = (volts - table_first) / table_step;
    if (place <= 0) return transfer[k][0];
    if (place >= table_points - 1) return transfer[k][table_points-1];
    index = int'($floor(place));
    fraction = place - index;
    return transfer[k][index] + fraction * (transfer[k][index+1] - transfer[k][index]);
  endfunction

  // Gain from the input to the transfer, so that input-referred noise can be added at the output.
  function automatic real slope_at(input int k, input real volts);
    return (transfer_at(k, volts + table_step) - transfer_at(k, volts - table_step)) / (2 * table_step);
  endfunction

  // Extra delay of the threshold nearest the input, which differs with the direction of the input.
  function automatic real extra_delay(input int k, input real time_ns);
    real volts, distance, closest;
    int nearest;
    if (crossing_count[k] == 0) return 0.0;
    volts = input_at(time_ns);
    nearest = 0;
    closest = 1e9;
    for (int m = 0; m < crossing_count[k]; m++) begin
      distance = (volts > crossing_level[k][m]) ? volts - crossing_level[k][m] : crossing_level[k][m] - volts;
      if (distance < closest) begin
        closest = distance;
        nearest = m;
      end
    end
    return ($cos(2 * PI * frequency * time_ns) > 0) ? extra_rising[k][nearest] : extra_falling[k][nearest];
  endfunction

  // noise draws
  // Each draw belongs to one comparator and one sample, so every delay of a sweep sees the same noise.
  task automatic draw_noise(input int seed);
    int state;
    state = seed;
    for (int k = 0; k < COMPARATORS; k++)
      for (int n = 0; n < WARMUP + samples; n++)
        noise[k][n] = noise_rms * $dist_normal(state, 0, 1000000) / 1.0e6;
  endtask

  // comparator input before its pole
  // The comparator sees the input its delay earlier, at the latch's sampling instant.
  function automatic real comparator_source(input int k, input real time_ns);
    real seen;
    seen = time_ns + aperture - delay[k];
    return transfer_at(k, input_at(seen - extra_delay(k, seen)));
  endfunction

  // comparator decisions
  // The pole is stepped exactly for an input that is linear over each step:
  // y(t + h) = u(t + h) - s tau + (y(t) - u(t) + s tau) exp(-h / tau), with s the input slope.
  task automatic decide(input int first, input int last, input real shift);
    real interval, decay, now, source, previous, output_value, slope, seen;
    interval = sample_period / STEPS;
    for (int k = first; k <= last; k++) begin
      decay = (pole[k] > 0) ? $exp(-interval / pole[k]) : 0.0;
      now = sample_period;
      previous = comparator_source(k, now + shift);
      output_value = previous;
      for (int n = 0; n < WARMUP + samples; n++) begin
        for (int i = 0; i < STEPS; i++) begin
          now += interval;
          source = comparator_source(k, now + shift);
          if (pole[k] > 0) begin
            slope = (source - previous) / interval;
            output_value = source - slope * pole[k] + (output_value - previous + slope * pole[k]) * decay;
          end else begin
            output_value = source;
          end
          previous = source;
        end
        seen = input_at(now + shift + aperture - delay[k]);
        decision[n][k] = (output_value + slope_at(k, seen) * noise[k][n]) > 0;
      end
    end
  endtask

  // uncorrected code
  // g5, g4 and g3 straight from G5R, G4R and QF, with the fine bits as the RTL encodes them.
  function automatic int uncorrected_code(input logic [20:0] vector);
    logic [5:0] gray;
    int value;
    if (!vector[20]) return vector[19] ? 63 : 0;
    gray[5] = vector[19];
    gray[4] = vector[18];
    gray[3] = vector[16];
    gray[2] = ~(vector[4] ^ vector[12]);
    gray[1] = vector[2] ^ vector[6] ^ vector[10] ^ vector[14];
    gray[0] = ^{vector[15], vector[13], vector[11], vector[9], vector[7], vector[5], vector[3], vector[1]};
    value = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      value = (value << 1) | ((value & 1) ^ gray[bit_index]);
    return value;
  endfunction

  // correction stage
  // A vector applied before one rising edge shows at the output after the next one.
  task automatic convert();
    flagged = 0;
    rst_n = 1'b0;
    d = '0;
    #1 rst_n = 1'b1;
    for (int n = 0; n < WARMUP + samples + 1; n++) begin
      if (n < WARMUP + samples) d = decision[n];
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (n >= 1) begin
        corrected[n-1] = code;
        if (n - 1 >= WARMUP && flag) flagged++;
      end
    end
    for (int n = 0; n < WARMUP + samples; n++) uncorrected[n] = uncorrected_code(decision[n]);
  endtask

  // ideal 6-bit quantizer of the input at the clock edges, for the known-answer check
  function automatic int ideal_code(input int n);
    real position;
    position = $floor((input_at((2 + n) * sample_period) + 0.4) / 0.0125);
    if (position < 0) return 0;
    if (position > 63) return 63;
    return int'(position);
  endfunction

  // SNDR of a coherent record: the signal is the known bin, the rest is everything but DC
  function automatic real sndr_db(input int which, input int cycles);
    real mean, total, in_phase, quadrature, value, signal;
    mean = 0;
    for (int n = 0; n < samples; n++) mean += record_value(which, n);
    mean /= samples;
    total = 0;
    in_phase = 0;
    quadrature = 0;
    for (int n = 0; n < samples; n++) begin
      value = record_value(which, n) - mean;
      total += value * value;
      in_phase += value * $cos(2 * PI * cycles * n / samples);
      quadrature += value * $sin(2 * PI * cycles * n / samples);
    end
    signal = 2 * (in_phase * in_phase + quadrature * quadrature) / samples;
    return 10 * $log10(signal / (total - signal));
  endfunction

  // records: 0 corrected, 1 uncorrected, 2 ideal quantizer
  function automatic real record_value(input int which, input int n);
    if (which == 0) return corrected[WARMUP + n];
    if (which == 1) return uncorrected[WARMUP + n];
    return ideal_code(WARMUP + n);
  endfunction

endmodule
