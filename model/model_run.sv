`timescale 1ns / 1ps

// Runs the converter model over a list of coarse-to-fine delays and writes the codes.
module model_run;

  converter_model model ();

  string parameters, codes;
  int    cycles = 17;
  int    seed = 1;
  int    delay_count = 1;
  real   delay_first = 0.0;
  real   delay_step = 0.1;
  real   coarse_offset = 0.0;
  int    file;

  task automatic write_record(input string name, input real delay_periods, input int flagged, input int which);
    $fwrite(file, "%s %.4f %0d", name, delay_periods, flagged);
    for (int n = 0; n < model.samples; n++)
      $fwrite(file, " %0d", (which == 0) ? model.corrected[model.WARMUP + n] : model.uncorrected[model.WARMUP + n]);
    $fwrite(file, "\n");
  endtask

  initial begin
    real delay_periods, shift;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_run: +parameters= is missing");
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model_run: +codes= is missing");
    if (!$value$plusargs("samples=%d", model.samples)) $fatal(1, "model_run: +samples= is missing");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("delay_count=%d", delay_count));
    void'($value$plusargs("delay_first=%g", delay_first));
    void'($value$plusargs("delay_step=%g", delay_step));
    void'($value$plusargs("coarse_offset_ns=%g", coarse_offset));
    void'($value$plusargs("period_ns=%g", model.sample_period));
    void'($value$plusargs("amplitude=%g", model.amplitude));
    if (model.samples + model.WARMUP > model.MAX_SAMPLES) $fatal(1, "model_run: record too long");

    model.load(parameters);
    model.frequency = cycles / (model.samples * model.sample_period);
    model.draw_noise(seed);
    file = $fopen(codes, "w");
    if (file == 0) $fatal(1, "model_run: cannot write %s", codes);

    // fine decisions do not depend on the delay under test
    model.decide(0, model.FINE - 1, 0.0);
    for (int i = 0; i < delay_count; i++) begin
      delay_periods = delay_first + i * delay_step;
      shift = delay_periods * model.sample_period + coarse_offset;
      model.decide(model.FINE, model.COMPARATORS - 1, shift);
      model.convert();
      write_record("corrected", delay_periods, model.flagged, 0);
      write_record("uncorrected", delay_periods, 0, 1);
    end
    $fclose(file);
    $finish;
  end

endmodule
