// Real-number model of the KELBIQ biquad, stepped by the charge equations once a phase.
`timescale 1ns / 1ps
module kelbiq_model (
  input  logic clk,      // phase 1 while high, phase 2 while low
  input  real  x,        // held differential input
  input  logic en_sig,
  input  logic en_loop,
  input  logic rst,
  input  logic tsel,
  input  logic order3,
  output real  out,      // v2, updated as phase 2 ends
  output real  out3,     // v3, updated as phase 1 ends
  output real  test      // v1 while tsel is applied
);

  localparam int ORDER = 4;   // inverse gain polynomial in the output level
  localparam int STAGES = 3;  // INT1, INT2 and the section

  // PARAMETERS
  real A, B, C, D, F, G, I, J;          // capacitor units
  real A3, F3, I3, J3;                  // INT2's units in third-order mode
  real Bs, Fs, P, Q0, Q1;               // section units
  real inverse_gain [1:STAGES][0:ORDER];  // 1/gain(v) = sum k v^n, v differential
  real unsettled [1:STAGES][0:1];       // 1 - settled fraction = u0 + u1 |step|

  // STATE
  real v1, v2, v3;                      // integrator and section outputs
  real x_seen;                          // input already charged through I
  real j_sample, f_sample;              // delayed branches, sampled as phase 1 ends
  real q1_sample;                       // delayed Q1, sampled as phase 2 ends
  real A_now, F_now, I_now, J_now;      // INT2's units in the applied mode
  logic sig_on, loop_on, reset_on, test_on, order3_on;  // modes applied from phase 2

  // PARAMETER FILE
  // Every line is "name value", lines starting with # are skipped, and every name must
  // appear exactly once, so a short or garbled file stops the run at time 0.
  localparam int CAPACITORS = 17;
  localparam int COUNT = CAPACITORS + STAGES * (ORDER + 1) + STAGES * 2;
  string capacitor_names [0:CAPACITORS-1] = '{"A", "B", "C", "D", "F", "G", "I", "J",
                                               "A3", "F3", "I3", "J3", "Bs", "Fs", "P", "Q0", "Q1"};

  function automatic string parameter_name(input int index);
    if (index < CAPACITORS) return capacitor_names[index];
    index -= CAPACITORS;
    if (index < STAGES * (ORDER + 1))
      return $sformatf("int%0d_inverse_gain_%0d", index / (ORDER + 1) + 1, index % (ORDER + 1));
    index -= STAGES * (ORDER + 1);
    return $sformatf("int%0d_unsettled_%0d", index / 2 + 1, index % 2);
  endfunction

  function automatic void set_parameter(input int index, input real value);
    case (index)
      0: A = value;
      1: B = value;
      2: C = value;
      3: D = value;
      4: F = value;
      5: G = value;
      6: I = value;
      7: J = value;
      8: A3 = value;
      9: F3 = value;
      10: I3 = value;
      11: J3 = value;
      12: Bs = value;
      13: Fs = value;
      14: P = value;
      15: Q0 = value;
      16: Q1 = value;
      default: begin
        index -= CAPACITORS;
        if (index < STAGES * (ORDER + 1))
          inverse_gain[index / (ORDER + 1) + 1][index % (ORDER + 1)] = value;
        else begin
          index -= STAGES * (ORDER + 1);
          unsettled[index / 2 + 1][index % 2] = value;
        end
      end
    endcase
  endfunction

  function automatic void read_parameters(input string path);
    int fd, count, index;
    string line, key;
    real value;
    bit seen [0:COUNT-1];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kelbiq_model: cannot open parameter file %s", path);
    for (index = 0; index < COUNT; index++) seen[index] = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2) $fatal(1, "kelbiq_model: %s: garbled line: %s", path, line);
      for (index = 0; index < COUNT; index++)
        if (key == parameter_name(index)) break;
      if (index == COUNT) $fatal(1, "kelbiq_model: %s: unknown parameter %s", path, key);
      if (seen[index]) $fatal(1, "kelbiq_model: %s: %s given twice", path, key);
      seen[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(fd);
    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "kelbiq_model: %s: no %s", path, parameter_name(index));
    if (B <= 0.0 || D <= 0.0 || Bs <= 0.0)
      $fatal(1, "kelbiq_model: %s: B, D and Bs must be positive", path);
  endfunction

  // MODES
  // INT2's A, F, I and J follow order3, and the section runs only in third-order mode.
  function automatic void select_units();
    A_now = order3_on ? A3 : A;
    F_now = order3_on ? F3 : F;
    I_now = order3_on ? I3 : I;
    J_now = order3_on ? J3 : J;
  endfunction

  // OTA
  // Summing-node error of a stage with output v: v / gain(v).
  function automatic real node_error(input int stage, input real v);
    real inverse;
    inverse = 0.0;
    for (int power = ORDER; power >= 0; power--) inverse = inverse * v + inverse_gain[stage][power];
    return v * inverse;
  endfunction

  function automatic real node_error_slope(input int stage, input real v);
    real slope;
    slope = 0.0;
    for (int power = ORDER; power >= 0; power--) slope = slope * v + (power + 1) * inverse_gain[stage][power];
    return slope;
  endfunction

  function automatic real settled_fraction(input int stage, input real step);
    real fraction;
    fraction = 1.0 - unsettled[stage][0] - unsettled[stage][1] * (step < 0.0 ? -step : step);
    return fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
  endfunction

  // CHARGE TRANSFER
  // Charge at the summing node is conserved across a phase. With the node at -e(v):
  //   (feedback + damping) v_new + total e(v_new) = feedback v_old + held e(v_old) + charge
  // where held and total are the capacitance on the node before and during the phase,
  // damping is a delay-free branch from the stage's own output (the section's Fs), and
  // charge is the other branch terms of the charge equations. Newton's method finds v_new.
  function automatic real transfer(input int stage, input real v_old, input real feedback,
                                   input real damping, input real held, input real total,
                                   input real charge);
    real target, v, step;
    target = feedback * v_old + held * node_error(stage, v_old) + charge;
    v = target / (feedback + damping);
    for (int round = 0; round < 50; round++) begin
      step = ((feedback + damping) * v + total * node_error(stage, v) - target)
             / (feedback + damping + total * node_error_slope(stage, v));
      v -= step;
      if (step < 1e-12 && step > -1e-12) return v;
    end
    $fatal(1, "kelbiq_model: stage %0d finds no output for charge %g at %t", stage, charge, $time);
    return v;
  endfunction

  // A phase that integrates charge ends short of its settled value.
  function automatic real integrate(input int stage, input real v_old, input real feedback,
                                    input real damping, input real held, input real total,
                                    input real charge);
    real settled;
    settled = transfer(stage, v_old, feedback, damping, held, total, charge);
    return v_old + settled_fraction(stage, settled - v_old) * (settled - v_old);
  endfunction

  // PHASE 1 ENDS
  // INT1 integrates -G x and +C v2a, INT2 holds and takes the step of the unswitched I, and
  // the section integrates +P v2a, +Q0 x and +Q1 x of the last phase 2 against -Fs v3.
  always @(negedge clk) begin
    real v2a, input_step;

    input_step = x - x_seen;
    x_seen = x;
    if (reset_on) begin
      v1 = 0.0;
      v2 = 0.0;
    end else begin
      v2a = transfer(2, v2, B, 0.0, B + I_now, B + I_now, I_now * input_step);
      v1 = integrate(1, v1, D, 0.0, D, D + (sig_on ? G : 0.0) + (loop_on ? C : 0.0),
                     (sig_on ? -G * x : 0.0) + (loop_on ? C * v2a : 0.0));
      if (order3_on)
        v3 = integrate(3, v3, Bs, loop_on ? Fs : 0.0, Bs,
                       Bs + (loop_on ? Fs + P + Q0 + Q1 : 0.0),
                       loop_on ? P * v2a + Q0 * x + Q1 * q1_sample : 0.0);
      v2 = v2a;
    end
    j_sample = x;
    f_sample = v2;

    sig_on = en_sig;
    loop_on = en_loop;
    reset_on = rst;
    test_on = tsel;
    // An open order3 reads as second-order mode, so a testbench without the pin keeps its
    // normal mode.
    order3_on = order3 === 1'b1;
    select_units();
    if (reset_on) begin
      v1 = 0.0;
      v2 = 0.0;
    end
    if (!order3_on) v3 = 0.0;
    out3 = v3;
    test = test_on ? v1 : 0.0;
  end

  // PHASE 2 ENDS
  // INT2 integrates -A v1, -F v2a and -J x, INT1 and the section hold, and Q1 samples x.
  always @(posedge clk) begin
    real input_step;

    input_step = x - x_seen;
    x_seen = x;
    if (reset_on) begin
      v1 = 0.0;
      v2 = 0.0;
    end else
      v2 = integrate(2, v2, B, 0.0, B + I_now,
                     B + I_now + (loop_on ? A_now + F_now : 0.0) + (sig_on ? J_now : 0.0),
                     I_now * input_step - (loop_on ? A_now * v1 + F_now * f_sample : 0.0)
                     - (sig_on ? J_now * j_sample : 0.0));
    q1_sample = x;
    out = v2;
    test = test_on ? v1 : 0.0;
  end

  // START
  // The state is set before the parameter file is read, so that the first units follow
  // the mode that the model starts in.
  initial begin
    string path;

    v1 = 0.0;
    v2 = 0.0;
    v3 = 0.0;
    x_seen = 0.0;
    j_sample = 0.0;
    f_sample = 0.0;
    q1_sample = 0.0;
    {sig_on, loop_on, reset_on, test_on, order3_on} = 5'b11000;
    out = 0.0;
    out3 = 0.0;
    test = 0.0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "kelbiq_model: no +params=PATH");
    read_parameters(path);
    select_units();
  end

endmodule
