// Self-checking testbench of the CENOTA real-number model.
module cenota_tb;
  timeunit 1ns;
  timeprecision 1ps;
  import cenota_params::*;
  import cenota_measure::*;

  parameter real STEP = 10.0e-6;          // s, model step and sample interval
  localparam int DECIMATION = 2;          // step records keep every second sample
  localparam real STEP_SIZE = 1.0e-3;     // V
  localparam real STEP_LENGTH = 40.0e-3;  // s
  localparam real SETTLE = 50.0e-3;       // s, ahead of every tone record
  localparam real TOLERANCE = 1.0e-3;     // model against the parameters
  localparam real AMPLITUDE = 50.0e-3;    // V, 100 mVpp differential per tone
  localparam int ERROR_CASES = 4;
  localparam real HOLD_TOLERANCE = 1.0e-6;  // V, output drift with en low
  localparam int RESUME_STEPS = 5;          // samples after en rises that must start from the hold
  localparam real RESUME_TOLERANCE = 0.05;  // of the held value

  real  vin = 0.0;
  logic code0 = 1'b0;
  logic code1 = 1'b0;
  logic code2 = 1'b0;
  logic en = 1'b0;
  real  vout;
  logic input_error;
  logic param_error;

  cenota #(.STEP(STEP)) dut (
    .vin(vin), .code0(code0), .code1(code1), .code2(code2), .en(en),
    .vout(vout), .input_error(input_error), .param_error(param_error)
  );

  int  failures = 0;
  int  flagged = 0;
  int  code = 4;
  int  steps_file = 0;
  int  spectrum_file = 0;
  real record [];

  // REPORTING
  task automatic figure(input string name, input real value);
    $display("%s = %.6g", name, value);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("cenota_tb: check failed: %s", what);
      failures++;
    end
  endtask

  task automatic expect_flag(input bit ok, input string what);
    if (ok) flagged++;
    else check(1'b0, {what, " was not flagged"});
  endtask

  task automatic finish();
    if (steps_file != 0) $fclose(steps_file);
    if (spectrum_file != 0) $fclose(spectrum_file);
    if (failures == 0) begin
      $display("cenota_tb: PASS");
      $finish(0);
    end
    $display("cenota_tb: FAIL %0d checks", failures);
    $fatal(1);
  endtask

  // STIMULUS
  // Every wait is a whole number of steps, so vin never changes on a model step.
  task automatic run_steps(input int count);
    repeat (count) #(STEP * 1.0e9);
  endtask

  task automatic set_code(input int value);
    {code2, code1, code0} = value[2:0];
  endtask

  // The model holds its nodes with en low, as the circuit does, so every record starts from rest
  // by clearing them the way a power-up leaves them.
  task automatic restart();
    vin = 0.0;
    en = 1'b0;
    run_steps(1);
    for (int k = 1; k <= 5; k++) dut.v[k] = 0.0;
    en = 1'b1;
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int steps_in(input real length);
    return $rtoi(length / STEP + 0.5);
  endfunction

  // One or two sine tones of equal amplitude from rest, recorded after settle
  task automatic play(input real amplitude, input real first, input real second,
                      input real settle, input real length);
    real t;
    int skip = steps_in(settle);

    restart();
    record = new[steps_in(length)];
    for (int n = 0; n < skip + record.size(); n++) begin
      t = n * STEP;
      vin = amplitude * $sin(2.0 * PI * first * t);
      if (second > 0.0) vin += amplitude * $sin(2.0 * PI * second * t);
      run_steps(1);
      if (n >= skip) record[n - skip] = vout;
    end
    vin = 0.0;
  endtask

  // ERROR REPORTS
  // Each case must raise the model's flag. The $error it prints is expected and counted.
  task automatic error_cases();
    int reported;
    real value;

    set_code(code);
    restart();
    run_steps(2);

    reported = dut.lookup_errors;
    value = dut.gm(8);
    expect_flag(dut.lookup_errors == reported + 1 && !finite(value), "gm(8)");
    reported = dut.lookup_errors;
    value = dut.a3(-1);
    expect_flag(dut.lookup_errors == reported + 1 && !finite(value), "a3(-1)");

    code1 = 1'bx;
    run_steps(2);
    expect_flag(input_error && !finite(vout), "code1 at X");
    set_code(code);
    run_steps(2);
    check(!input_error && finite(vout), "output back after code1 at X");

    code2 = 1'bz;
    run_steps(2);
    expect_flag(input_error && !finite(vout), "code2 at Z");
    set_code(code);
    run_steps(2);
    check(!input_error && finite(vout), "output back after code2 at Z");

    figure("errors_flagged", flagged);
    check(flagged == ERROR_CASES, "every error case flagged");
  endtask

  // CODE SWEEP
  // The 20 us step record lowers the measured gain by sinc(w T / 2), which moves the cutoff of
  // code 7 by about 0.004%, and the RK4 error is smaller still. The 0.1% tolerance sits well
  // above both and well below the effect of a wrong capacitor or Gm.
  task automatic code_sweep();
    real model [] = new[8];
    real params [] = new[8];
    real model_gain [] = new[8];
    real params_gain [] = new[8];
    real worst, worst_gain;
    int count = $rtoi(STEP_LENGTH / (STEP * DECIMATION) + 0.5);

    if (steps_file != 0) $fdisplay(steps_file, "# code time_s vout_per_volt");
    for (int value = 0; value < 8; value++) begin
      set_code(value);
      restart();
      vin = STEP_SIZE;
      record = new[count];
      for (int n = 0; n < count * DECIMATION; n++) begin
        run_steps(1);
        if (n % DECIMATION == 0) record[n / DECIMATION] = vout;
      end
      vin = 0.0;

      model[value] = step_cutoff(record, STEP * DECIMATION, STEP_SIZE);
      params[value] = ladder_cutoff(dut.gm(value), GO, C1, C2, C3, C4, C5);
      model_gain[value] = step_gain(record, STEP * DECIMATION, STEP_SIZE, REFERENCE_HZ);
      params_gain[value] = ladder_gain(dut.gm(value), GO, C1, C2, C3, C4, C5, REFERENCE_HZ);
      figure($sformatf("fc_model_code%0d_hz", value), model[value]);
      figure($sformatf("fc_params_code%0d_hz", value), params[value]);
      if (steps_file != 0)
        foreach (record[n])
          $fdisplay(steps_file, "%0d %.6e %.9e", value, n * STEP * DECIMATION,
                    record[n] / STEP_SIZE);
    end

    worst = worst_relative_error(model, params);
    worst_gain = worst_relative_error(model_gain, params_gain);
    figure("fc_error_worst_pct", 100.0 * worst);
    figure("gain_10hz_error_worst_pct", 100.0 * worst_gain);
    check(finite(worst) && worst * worst < TOLERANCE * TOLERANCE,
          "model cutoff within 0.1% of the parameters at every code");
    check(finite(worst_gain) && worst_gain * worst_gain < TOLERANCE * TOLERANCE,
          "model gain at 10 Hz within 0.1% of the parameters at every code");
    check(rises(model), "model cutoff rises with the code");
    check(rises(params), "parameter cutoff rises with the code");
  endtask

  // DISTORTION
  // 60 Hz and 80 Hz put IM3 at 40 Hz and 100 Hz, and 50 ms holds whole periods of all four.
  task automatic two_tone(input real amplitude, input real settle, input real length,
                          output real low, output real high);
    play(amplitude, 60.0, 80.0, settle, length);
    low = db(tone_amplitude(record, STEP, 60.0) / tone_amplitude(record, STEP, 40.0));
    high = db(tone_amplitude(record, STEP, 80.0) / tone_amplitude(record, STEP, 100.0));
  endtask

  task automatic harmonic(input real amplitude, input real settle, input real length,
                          output real hd3);
    play(amplitude, 50.0, 0.0, settle, length);
    hd3 = db(tone_amplitude(record, STEP, 50.0) / tone_amplitude(record, STEP, 150.0));
  endtask

  task automatic write_spectrum();
    $fdisplay(spectrum_file, "# frequency_hz amplitude_v");
    for (int bin = 1; bin <= 50; bin++)
      $fdisplay(spectrum_file, "%.1f %.6e", 20.0 * bin,
                tone_amplitude(record, STEP, 20.0 * bin));
  endtask

  // A cubic makes IM3 and HD3 12 dB worse for 6 dB more drive. The check doubles the drive up
  // to the measured level, from 25 mV to 50 mV a tone, where fifth-order terms add about 0.3 dB
  // at the nominal a3, and it takes 11 dB to 13 dB.
  task automatic distortion();
    real low, high, hd3, low_half, high_half, hd3_half;

    set_code(code);
    two_tone(AMPLITUDE, SETTLE, 50.0e-3, low, high);
    if (spectrum_file != 0) write_spectrum();
    two_tone(0.5 * AMPLITUDE, SETTLE, 50.0e-3, low_half, high_half);
    harmonic(AMPLITUDE, SETTLE, 40.0e-3, hd3);
    harmonic(0.5 * AMPLITUDE, SETTLE, 40.0e-3, hd3_half);

    figure("im3_40_db", low);
    figure("im3_100_db", high);
    figure("hd3_db", hd3);
    figure("im3_40_rise_db", low_half - low);
    figure("im3_100_rise_db", high_half - high);
    figure("hd3_rise_db", hd3_half - hd3);
    check(finite(low) && finite(high) && finite(hd3), "distortion figures finite");
    check(low_half - low > 11.0 && low_half - low < 13.0, "IM3 at 40 Hz rises by 12 dB");
    check(high_half - high > 11.0 && high_half - high < 13.0, "IM3 at 100 Hz rises by 12 dB");
    check(hd3_half - hd3 > 11.0 && hd3_half - hd3 < 13.0, "HD3 rises by 12 dB");
  endtask

  // ENABLE
  // A 50 Hz tone runs on while en is low for 2 ms. The output must stay at its value when en fell,
  // start again from that value when en rises, and carry the tone at its old amplitude after
  // settling.
  task automatic tone_step(inout int n);
    vin = AMPLITUDE * $sin(2.0 * PI * 50.0 * n * STEP);
    run_steps(1);
    n++;
  endtask

  task automatic enable_case();
    int n = 0;
    real first, second, change, held, deviation, drift = 0.0, resume = 0.0;

    set_code(code);
    restart();
    record = new[steps_in(40.0e-3)];
    repeat (steps_in(SETTLE)) tone_step(n);
    foreach (record[k]) begin
      tone_step(n);
      record[k] = vout;
    end
    first = tone_amplitude(record, STEP, 50.0);

    // en falls near a crest, so that a cleared node cannot pass for a held one
    for (int k = 0; k < steps_in(20.0e-3) && !(magnitude(vout) > 0.8 * first); k++)
      tone_step(n);
    held = vout;

    en = 1'b0;
    repeat (steps_in(2.0e-3)) begin
      tone_step(n);
      deviation = magnitude(vout - held);
      if (!(deviation <= drift)) drift = deviation;
    end

    en = 1'b1;
    repeat (RESUME_STEPS) begin
      tone_step(n);
      deviation = magnitude(vout - held);
      if (!(deviation <= resume)) resume = deviation;
    end
    repeat (steps_in(SETTLE) - RESUME_STEPS) tone_step(n);
    foreach (record[k]) begin
      tone_step(n);
      record[k] = vout;
    end
    second = tone_amplitude(record, STEP, 50.0);
    vin = 0.0;

    change = second / first - 1.0;
    figure("en_held_v", held);
    figure("en_hold_drift_v", drift);
    figure("en_resume_step_v", resume);
    figure("en_recovery_error_pct", 100.0 * change);
    check(finite(held) && finite(first) && magnitude(held) > 0.8 * first,
          "en falls near a crest of the tone");
    check(finite(drift) && drift < HOLD_TOLERANCE, "output held within 1 uV while en is low");
    check(finite(resume) && resume < RESUME_TOLERANCE * magnitude(held),
          "output starts from the held value when en rises");
    check(finite(change) && change * change < 1.0e-8, "tone back within 0.01% after en rises");
  endtask

  // RECORDS
  // Long records of HD3 and IM3 against the drive, from 20 mVpp to 400 mVpp per tone
  task automatic records();
    real amplitudes [];
    real low [] = new[5];
    real high [] = new[5];
    real hd3 [] = new[5];
    real im3_40, im3_100, third;
    int millivolts;

    amplitudes = '{0.01, 0.025, 0.05, 0.1, 0.2};
    set_code(code);
    foreach (amplitudes[k]) begin
      millivolts = $rtoi(2000.0 * amplitudes[k] + 0.5);
      two_tone(amplitudes[k], 100.0e-3, 200.0e-3, im3_40, im3_100);
      harmonic(amplitudes[k], 100.0e-3, 200.0e-3, third);
      figure($sformatf("im3_40_%0dmvpp_db", millivolts), im3_40);
      figure($sformatf("im3_100_%0dmvpp_db", millivolts), im3_100);
      figure($sformatf("hd3_%0dmvpp_db", millivolts), third);
      low[k] = -im3_40;
      high[k] = -im3_100;
      hd3[k] = -third;
    end
    check(rises(low), "IM3 at 40 Hz worsens with the drive");
    check(rises(high), "IM3 at 100 Hz worsens with the drive");
    check(rises(hd3), "HD3 worsens with the drive");
  endtask

  // SEQUENCE
  initial begin
    string path;

    if ($value$plusargs("code=%d", code) && (code < 0 || code > 7)) begin
      check(1'b0, $sformatf("+code=%0d is not a code", code));
      finish();
    end
    if ($value$plusargs("steps=%s", path)) begin
      steps_file = $fopen(path, "w");
      check(steps_file != 0, {"cannot write the step file ", path});
    end
    if ($value$plusargs("spectrum=%s", path)) begin
      spectrum_file = $fopen(path, "w");
      check(spectrum_file != 0, {"cannot write the spectrum file ", path});
    end
    if (failures != 0) finish();

    run_steps(1);
    check(!param_error, "model parameters valid");
    if (param_error) finish();

    figure("code", code);
    if ($test$plusargs("records")) begin
      records();
    end else begin
      error_cases();
      code_sweep();
      distortion();
      enable_case();
    end

    figure("measurements_refused", refused);
    check(refused == 0, "every record measured");
    finish();
  end

endmodule
