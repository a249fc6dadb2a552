// Measurements of the CENOTA model testbench.
package cenota_measure;

  localparam real PI = 3.14159265358979323846;
  localparam real GRID = 1.1;          // ratio of the cutoff search grid
  localparam real REFERENCE_HZ = 10.0;

  int refused = 0;                     // records and parameters turned down

  function automatic real not_a_number();
    return 0.0 / 0.0;
  endfunction

  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  function automatic real refuse(input string reason);
    $error("cenota_measure: %s", reason);
    refused++;
    return not_a_number();
  endfunction

  function automatic string first_not_finite(input real record[]);
    foreach (record[n])
      if (!finite(record[n])) return $sformatf("sample %0d is %g", n, record[n]);
    return "";
  endfunction

  // TONE AMPLITUDE
  // Single-bin DFT of a record sampled at t = n * interval, which must hold whole periods.
  function automatic real tone_amplitude(input real record[], input real interval,
                                         input real frequency);
    real periods, phase;
    real re = 0.0, im = 0.0;
    int count = record.size();
    string bad = first_not_finite(record);

    if (count < 4 || !(interval > 0.0) || !(frequency > 0.0) || frequency >= 0.5 / interval)
      return refuse($sformatf("no tone at %g Hz in %0d samples of %g s", frequency, count,
                              interval));
    if (bad != "") return refuse({"tone record ", bad});
    periods = count * interval * frequency;
    if (periods < 0.5 || (periods - $floor(periods + 0.5)) ** 2 > (1.0e-6 * periods) ** 2)
      return refuse($sformatf("%0d samples of %g s hold %g periods of %g Hz", count, interval,
                              periods, frequency));

    for (int n = 0; n < count; n++) begin
      phase = 2.0 * PI * frequency * n * interval;
      re += record[n] * $cos(phase);
      im += record[n] * $sin(phase);
    end
    return 2.0 * $sqrt(re * re + im * im) / count;
  endfunction

  // STEP RESPONSE
  // The record starts at the step instant, so its first sample is the level before the step.
  // It has settled when its last tenth stays within 1e-4 of the step.
  function automatic bit settled(input real record[], input real step);
    int count = record.size();
    real low, high;

    if (count < 20 || first_not_finite(record) != "") return 0;
    low = record[count - 1];
    high = low;
    for (int n = count - count / 10; n < count; n++) begin
      if (record[n] < low) low = record[n];
      if (record[n] > high) high = record[n];
    end
    return high - low <= 1.0e-4 * (step < 0.0 ? -step : step);
  endfunction

  // |sum of (y[n] - y[n-1]) exp(-j w t[n])| / step, with the phasor turned by a fixed rotation
  function automatic real step_gain(input real record[], input real interval, input real step,
                                    input real frequency);
    real turn_re, turn_im, phasor_re, phasor_im, next_re, change;
    real re = 0.0, im = 0.0;

    if (!finite(step) || step == 0.0 || !(interval > 0.0) || !(frequency >= 0.0))
      return refuse($sformatf("no gain at %g Hz for a step of %g in samples of %g s", frequency,
                              step, interval));
    if (!settled(record, step))
      return refuse($sformatf("step response of %0d samples has not settled",
                              record.size()));

    turn_re = $cos(2.0 * PI * frequency * interval);
    turn_im = -$sin(2.0 * PI * frequency * interval);
    phasor_re = 1.0;
    phasor_im = 0.0;
    for (int n = 1; n < record.size(); n++) begin
      next_re = phasor_re * turn_re - phasor_im * turn_im;
      phasor_im = phasor_re * turn_im + phasor_im * turn_re;
      phasor_re = next_re;
      change = record[n] - record[n - 1];
      re += change * phasor_re;
      im += change * phasor_im;
    end
    return $sqrt(re * re + im * im) / (step < 0.0 ? -step : step);
  endfunction

  // ANALYTIC LADDER
  // The node equations with f(v) = v at s = j w, solved back from V5 = 1 to the input:
  // V(k-1) = ((G(k) + s C(k)) V(k) + Gm V(k+1)) / Gm, where V0 stands for 2 vin.
  function automatic real ladder_gain(input real gm, input real go, input real c1, input real c2,
                                      input real c3, input real c4, input real c5,
                                      input real frequency);
    real w = 2.0 * PI * frequency;
    real cap [1:5] = '{c1, c2, c3, c4, c5};
    real load [1:5] = '{gm + 4.0 * go, 2.0 * go, 2.0 * go, 2.0 * go, gm + 2.0 * go};
    real re [0:6], im [0:6];

    if (!ladder_valid(gm, go, c1, c2, c3, c4, c5) || !(frequency >= 0.0))
      return refuse($sformatf("no ladder gain at %g Hz for Gm %g, Go %g, C %g %g %g %g %g",
                              frequency, gm, go, c1, c2, c3, c4, c5));

    re[6] = 0.0;
    im[6] = 0.0;
    re[5] = 1.0;
    im[5] = 0.0;
    for (int k = 5; k >= 1; k--) begin
      re[k - 1] = (load[k] * re[k] - w * cap[k] * im[k] + gm * re[k + 1]) / gm;
      im[k - 1] = (load[k] * im[k] + w * cap[k] * re[k] + gm * im[k + 1]) / gm;
    end
    return 2.0 / $sqrt(re[0] * re[0] + im[0] * im[0]);
  endfunction

  function automatic bit ladder_valid(input real gm, input real go, input real c1, input real c2,
                                      input real c3, input real c4, input real c5);
    return finite(gm) && gm > 0.0 && finite(go) && go >= 0.0
        && finite(c1) && c1 > 0.0 && finite(c2) && c2 > 0.0 && finite(c3) && c3 > 0.0
        && finite(c4) && c4 > 0.0 && finite(c5) && c5 > 0.0;
  endfunction

  // -3 dB CUTOFF
  // The gain is taken on a grid of 10% steps from 10 Hz, the first grid point more than 3 dB
  // below the 10 Hz gain brackets the crossing, and bisection in log frequency narrows it to
  // 0.1 ppm. A dip narrower than one grid step would be missed, which a low-pass never has.
  function automatic int first_below(input real values[], input real target);
    foreach (values[n])
      if (values[n] < target) return n;
    return -1;
  endfunction

  function automatic real step_cutoff(input real record[], input real interval, input real step);
    real frequency [], gain [];
    real target, low, high, middle;
    int index;

    if (!(interval > 0.0) || !settled(record, step))
      return refuse($sformatf("no cutoff from a step response of %0d samples of %g s",
                              record.size(), interval));
    frequency = new[$rtoi($ln(0.1 / interval / REFERENCE_HZ) / $ln(GRID)) + 1];
    gain = new[frequency.size()];
    foreach (frequency[n]) begin
      frequency[n] = REFERENCE_HZ * GRID ** n;
      gain[n] = step_gain(record, interval, step, frequency[n]);
    end
    target = gain[0] * 10.0 ** (-3.0 / 20.0);
    index = first_below(gain, target);
    if (index < 1)
      return refuse($sformatf("step response falls by no 3 dB below %g Hz",
                              frequency[frequency.size() - 1]));

    low = frequency[index - 1];
    high = frequency[index];
    while (high > low * (1.0 + 1.0e-7)) begin
      middle = $sqrt(low * high);
      if (step_gain(record, interval, step, middle) < target) high = middle;
      else low = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real ladder_cutoff(input real gm, input real go, input real c1, input real c2,
                                        input real c3, input real c4, input real c5);
    real frequency [], gain [];
    real target, low, high, middle;
    int index;

    if (!ladder_valid(gm, go, c1, c2, c3, c4, c5))
      return refuse($sformatf("no ladder cutoff for Gm %g, Go %g, C %g %g %g %g %g",
                              gm, go, c1, c2, c3, c4, c5));
    frequency = new[$rtoi($ln(1.0e6 / REFERENCE_HZ) / $ln(GRID)) + 1];
    gain = new[frequency.size()];
    foreach (frequency[n]) begin
      frequency[n] = REFERENCE_HZ * GRID ** n;
      gain[n] = ladder_gain(gm, go, c1, c2, c3, c4, c5, frequency[n]);
    end
    target = gain[0] * 10.0 ** (-3.0 / 20.0);
    index = first_below(gain, target);
    if (index < 1)
      return refuse("ladder falls by no 3 dB below 1 MHz");

    low = frequency[index - 1];
    high = frequency[index];
    while (high > low * (1.0 + 1.0e-7)) begin
      middle = $sqrt(low * high);
      if (ladder_gain(gm, go, c1, c2, c3, c4, c5, middle) < target) high = middle;
      else low = middle;
    end
    return $sqrt(low * high);
  endfunction

  // COMPARISONS
  // Signed relative error of largest magnitude, measured against reference
  function automatic real worst_relative_error(input real measured[], input real reference[]);
    real error, worst = 0.0;

    if (measured.size() == 0 || measured.size() != reference.size())
      return refuse($sformatf("%0d values against %0d references", measured.size(),
                              reference.size()));
    foreach (measured[n]) begin
      if (!finite(measured[n]) || !finite(reference[n]) || reference[n] == 0.0)
        return refuse($sformatf("value %0d is %g against %g", n, measured[n], reference[n]));
      error = measured[n] / reference[n] - 1.0;
      if (error * error > worst * worst) worst = error;
    end
    return worst;
  endfunction

  function automatic bit rises(input real values[]);
    if (values.size() < 2) return 0;
    foreach (values[n])
      if (!finite(values[n]) || (n > 0 && !(values[n] > values[n - 1]))) return 0;
    return 1;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

endpackage
