`timescale 1ns / 1ps

// Known-answer checks of the converter model with ideal tables and no pole, delay or noise.
module tb_converter_model;

  converter_model model ();

  int failures = 0;

  task automatic check(input string name, input real value, input real low, input real high);
    if (value < low || value > high) begin
      failures++;
      $display("%s = %.3f, outside %.3f to %.3f", name, value, low, high);
    end else begin
      $display("%s = %.3f", name, value);
    end
  endtask

  // one record, with the coarse comparators shifted by `periods`
  task automatic run(input int samples, input int cycles, input real periods);
    model.samples = samples;
    model.frequency = cycles / (samples * model.sample_period);
    model.draw_noise(1);
    model.decide(0, model.COMPARATORS - 1, 0.0);
    model.decide(model.FINE, model.COMPARATORS - 1, periods * model.sample_period);
    model.convert();
  endtask

  initial begin
    real ideal, corrected, uncorrected;
    model.load_ideal();

    // ideal 6-bit quantizer on the same record
    run(1024, 17, 0.0);
    ideal = model.sndr_db(2, 17);
    check("ideal_quantizer_17_1024_db", ideal, 37.0, 39.0);
    check("model_error_17_1024_db", model.sndr_db(0, 17) - ideal, -0.2, 0.2);
    run(128, 13, 0.0);
    check("model_error_13_128_db", model.sndr_db(0, 13) - model.sndr_db(2, 13), -0.2, 0.2);

    // Delay within the bound of "Error Correction Algorithm for Folding/Interpolation ADC",
    // section VI: the correction holds, the uncorrected code does not.
    run(1024, 17, 2.3);
    corrected = model.sndr_db(0, 17);
    uncorrected = model.sndr_db(1, 17);
    check("corrected_change_2p3_db", corrected - ideal, -0.2, 0.2);
    check("uncorrected_loss_2p3_db", ideal - uncorrected, 10.0, 100.0);

    // well past the bound the correction must fail
    run(1024, 17, 3.5);
    check("corrected_loss_3p5_db", ideal - model.sndr_db(0, 17), 1.0, 100.0);

    $display("model_check_failures = %0d", failures);
    $finish;
  end

endmodule
