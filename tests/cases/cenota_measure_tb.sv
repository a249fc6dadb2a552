module cenota_measure_tb;
  import cenota_measure::*;

  real record [];
  real values [];
  real references [];
  string name;
  real scale = 16.7e-9 / (2.0 * PI * 250.0);

  task automatic figure(input string label, input real value);
    $display("%s = %.9g", label, value);
  endtask

  // RECORDS
  task automatic tones(input real length, input real interval);
    real t;
    record = new[$rtoi(length / interval + 0.5)];
    foreach (record[n]) begin
      t = n * interval;
      record[n] = 0.1 + 0.3 * $sin(2.0 * PI * 50.0 * t) + 0.02 * $cos(2.0 * PI * 150.0 * t + 0.7);
    end
  endtask

  // first-order step response with its corner at 100 Hz
  task automatic rc_step(input real step, input real length, input real interval);
    real tau = 1.0 / (2.0 * PI * 100.0);
    record = new[$rtoi(length / interval + 0.5)];
    foreach (record[n]) record[n] = step * (1.0 - $exp(-n * interval / tau));
  endtask

  // Butterworth ladder for 250 Hz at 16.7 nS
  function automatic real butterworth(input real go, input real frequency);
    return ladder_gain(16.7e-9, go, 0.618 * scale, 1.618 * scale, 2.0 * scale, 1.618 * scale,
                       0.618 * scale, frequency);
  endfunction

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "";
    if (name == "tone") begin
      tones(40.0e-3, 10.0e-6);
      figure("tone_50_v", tone_amplitude(record, 10.0e-6, 50.0));
      figure("tone_150_v", tone_amplitude(record, 10.0e-6, 150.0));
      figure("tone_100_v", tone_amplitude(record, 10.0e-6, 100.0));
    end else if (name == "tone_partial") begin
      tones(45.0e-3, 10.0e-6);
      figure("tone_50_v", tone_amplitude(record, 10.0e-6, 50.0));
    end else if (name == "tone_nan") begin
      tones(40.0e-3, 10.0e-6);
      record[17] = 0.0 / 0.0;
      figure("tone_50_v", tone_amplitude(record, 10.0e-6, 50.0));
    end else if (name == "rc_step") begin
      rc_step(2.0e-3, 40.0e-3, 20.0e-6);
      figure("gain_10_hz", step_gain(record, 20.0e-6, 2.0e-3, 10.0));
      figure("gain_100_hz", step_gain(record, 20.0e-6, 2.0e-3, 100.0));
      figure("fc_hz", step_cutoff(record, 20.0e-6, 2.0e-3));
      rc_step(-2.0e-3, 40.0e-3, 20.0e-6);
      figure("fc_negative_hz", step_cutoff(record, 20.0e-6, -2.0e-3));
    end else if (name == "rc_unsettled") begin
      rc_step(2.0e-3, 5.0e-3, 20.0e-6);
      figure("fc_hz", step_cutoff(record, 20.0e-6, 2.0e-3));
    end else if (name == "rc_zero_step") begin
      rc_step(2.0e-3, 40.0e-3, 20.0e-6);
      figure("fc_hz", step_cutoff(record, 20.0e-6, 0.0));
    end else if (name == "ladder") begin
      figure("gain_0_hz", butterworth(0.0, 0.0));
      figure("gain_250_hz", butterworth(0.0, 250.0));
      figure("gain_1000_hz", butterworth(0.0, 1000.0));
      figure("gain_0_hz_go", butterworth(16.7e-12, 0.0));
      figure("fc_hz", ladder_cutoff(16.7e-9, 0.0, 0.618 * scale, 1.618 * scale, 2.0 * scale,
                                    1.618 * scale, 0.618 * scale));
    end else if (name == "ladder_garbled") begin
      figure("fc_negative_c_hz", ladder_cutoff(16.7e-9, 0.0, 0.618 * scale, 1.618 * scale,
                                               -2.0 * scale, 1.618 * scale, 0.618 * scale));
      figure("fc_nan_gm_hz", ladder_cutoff(0.0 / 0.0, 0.0, 0.618 * scale, 1.618 * scale,
                                           2.0 * scale, 1.618 * scale, 0.618 * scale));
    end else if (name == "first_below") begin
      values = '{1.0, 0.3, 0.9, 0.6, 1.0};
      figure("deep_dip_first", first_below(values, 0.7));
      values = '{1.0, 0.6, 0.9, 0.3, 1.0};
      figure("shallow_dip_first", first_below(values, 0.7));
      values = '{1.0, 0.9, 0.8};
      figure("none_below", first_below(values, 0.7));
    end else if (name == "worst") begin
      references = '{1.0, 1.0, 1.0};
      values = '{1.01, 1.02, 0.97};
      figure("worst_low_last", worst_relative_error(values, references));
      values = '{0.97, 1.02, 1.01};
      figure("worst_low_first", worst_relative_error(values, references));
      references = '{200.0, 200.0};
      values = '{206.0, 198.0};
      figure("worst_high_first", worst_relative_error(values, references));
      values = '{198.0, 206.0};
      figure("worst_high_last", worst_relative_error(values, references));
      values = '{1.0, 2.0, 3.0};
      figure("worst_mismatch", worst_relative_error(values, references));
    end else if (name == "rises") begin
      values = '{1.0, 2.0, 3.0};
      figure("rises_up", rises(values));
      values = '{3.0, 2.0, 1.0};
      figure("rises_down", rises(values));
      values = '{1.0, 3.0, 2.0};
      figure("rises_dip_last", rises(values));
      values = '{2.0, 1.0, 3.0};
      figure("rises_dip_first", rises(values));
      values = '{1.0, 1.0, 2.0};
      figure("rises_flat", rises(values));
    end else begin
      $display("cenota_measure_tb: no case %s", name);
    end
    figure("refused", refused);
  end

endmodule
