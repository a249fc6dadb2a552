// Real-number model of the CENOTA fifth-order leapfrog OTA-C low-pass filter.
module cenota
  import cenota_params::*;
#(
  parameter real STEP = 10.0e-6    // s, integration step
) (
  input  real  vin,                // V, differential
  input  logic code0,
  input  logic code1,
  input  logic code2,
  input  logic en,
  output real  vout,               // V, differential, node 5
  output logic input_error,        // a code bit or en is X or Z
  output logic param_error         // a parameter is not a finite value of its sign
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real NAN = 0.0 / 0.0;

  // NODE VOLTAGES
  real v [1:5];                    // V, differential
  real held = 0.0;                 // vin over the step under way
  int  lookup_errors = 0;

  // TABLE LOOKUP
  // A 3-bit pin cannot leave 0..7, so the range check sits here, where a caller can pass any integer.
  function automatic real gm(input integer code);
    case (code)
      0: return GM_0;
      1: return GM_1;
      2: return GM_2;
      3: return GM_3;
      4: return GM_4;
      5: return GM_5;
      6: return GM_6;
      7: return GM_7;
      default: begin
        $error("cenota: no Gm for code %0d", code);
        lookup_errors++;
        return NAN;
      end
    endcase
  endfunction

  function automatic real a3(input integer code);
    case (code)
      0: return A3_0;
      1: return A3_1;
      2: return A3_2;
      3: return A3_3;
      4: return A3_4;
      5: return A3_5;
      6: return A3_6;
      7: return A3_7;
      default: begin
        $error("cenota: no a3 for code %0d", code);
        lookup_errors++;
        return NAN;
      end
    endcase
  endfunction

  // PARAMETER CHECK
  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  task automatic require(input bit ok, input string name, input real value);
    if (!ok) begin
      $error("cenota: parameter %s = %g is out of range", name, value);
      param_error = 1'b1;
      vout = NAN;
    end
  endtask

  initial begin
    foreach (v[k]) v[k] = 0.0;
    vout = 0.0;
    input_error = 1'b0;
    param_error = 1'b0;

    for (int code = 0; code < 8; code++) begin
      require(finite(gm(code)) && gm(code) > 0.0, $sformatf("GM_%0d", code), gm(code));
      require(finite(a3(code)), $sformatf("A3_%0d", code), a3(code));
    end
    require(finite(GO) && GO >= 0.0, "GO", GO);
    require(finite(C1) && C1 > 0.0, "C1", C1);
    require(finite(C2) && C2 > 0.0, "C2", C2);
    require(finite(C3) && C3 > 0.0, "C3", C3);
    require(finite(C4) && C4 > 0.0, "C4", C4);
    require(finite(C5) && C5 > 0.0, "C5", C5);
  end

  // LADDER EQUATIONS
  real x [1:5];                    // V, where the slopes are taken
  real dx [1:5];                   // V/s

  function automatic real f(input real value, input real cubic);
    return value - cubic * value * value * value;
  endfunction

  task automatic slopes(input real vi, input real g, input real a);
    dx[1] = (g * (2.0 * f(vi, a) - f(x[1], a) - f(x[2], a)) - 4.0 * GO * x[1]) / C1;
    dx[2] = (g * (f(x[1], a) - f(x[3], a)) - 2.0 * GO * x[2]) / C2;
    dx[3] = (g * (f(x[2], a) - f(x[4], a)) - 2.0 * GO * x[3]) / C3;
    dx[4] = (g * (f(x[3], a) - f(x[5], a)) - 2.0 * GO * x[4]) / C4;
    dx[5] = (g * (f(x[4], a) - f(x[5], a)) - 2.0 * GO * x[5]) / C5;
  endtask

  // RK4 STEP
  real k1 [1:5], k2 [1:5], k3 [1:5];

  task automatic advance(input real vi, input real g, input real a);
    foreach (v[k]) x[k] = v[k];
    slopes(vi, g, a);
    foreach (v[k]) begin
      k1[k] = dx[k];
      x[k] = v[k] + 0.5 * STEP * dx[k];
    end
    slopes(vi, g, a);
    foreach (v[k]) begin
      k2[k] = dx[k];
      x[k] = v[k] + 0.5 * STEP * dx[k];
    end
    slopes(vi, g, a);
    foreach (v[k]) begin
      k3[k] = dx[k];
      x[k] = v[k] + STEP * dx[k];
    end
    slopes(vi, g, a);
    foreach (v[k]) v[k] += STEP / 6.0 * (k1[k] + 2.0 * k2[k] + 2.0 * k3[k] + dx[k]);
  endtask

  // PINS
  // With en low every output copy is off and each node keeps its charge, so the ladder stops
  // where it was and resumes from there when en rises.
  // Icarus 13 returns 1 from $isunknown of a concatenation of these ports even when every bit is
  // known, so the test uses the XOR reduction, which is X when any bit is X or Z.
  task automatic check_pins(input bit changed);
    if ((^{en, code2, code1, code0}) === 1'bx) begin
      if (changed || !input_error)
        $error("cenota: code %b%b%b en %b is not a logic level", code2, code1, code0, en);
      input_error = 1'b1;
      vout = NAN;
    end else begin
      input_error = 1'b0;
    end
  endtask

  always @(code0, code1, code2, en) check_pins(1'b1);

  // TIME STEPS
  // The ladder advances at odd half steps, so a driver that changes vin on whole steps never
  // races the sample. Each step integrates vin as it was at the start of that step.
  initial begin
    #(0.5 * STEP * 1.0e9);
    forever begin
      check_pins(1'b0);
      if (!param_error && !input_error) begin
        if (en) advance(held, gm({code2, code1, code0}), a3({code2, code1, code0}));
        vout = v[5];
      end
      held = vin;
      #(STEP * 1.0e9);
    end
  end

endmodule
