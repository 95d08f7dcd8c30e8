// Reset test of the test sequencer: no output may be unknown once tmode has been low.
`timescale 1ns / 1ps
module sequencer_reset_tb;

  int unknowns [2];
  bit finished [2];

  sequencer_power_up #(.TMODE_AT_POWER_UP(1'b0)) tmode_low (.unknowns(unknowns[0]), .finished(finished[0]));
  sequencer_power_up #(.TMODE_AT_POWER_UP(1'b1)) tmode_high (.unknowns(unknowns[1]), .finished(finished[1]));

  initial begin
    $timeformat(-9, 3, " ns", 0);
    wait (finished[0] && finished[1]);
    $display("reset_unknowns = %0d", unknowns[0] + unknowns[1]);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "sequencer_reset_tb: time limit reached");
  end

endmodule

// One power-up: the supply comes up with tmode at a given level, and every output is
// sampled from the moment tmode is low through normal mode and a whole test sequence.
module sequencer_power_up #(
  parameter bit TMODE_AT_POWER_UP = 1'b0
) (
  output int unknowns,
  output bit finished
);

  // TIMING (ns)
  localparam real SUPPLY_UP = 20.0;
  localparam real NORMAL_PERIOD = 100.0;
  localparam real TEST_PERIOD = 400.0;
  localparam real MODE_DELAY = 100.0;
  localparam real SAMPLE_STEP = 5.0;
  localparam real SAMPLE_OFFSET = 2.5;    // clear of every clock edge
  localparam int SEQUENCE_CYCLES = 40;

  // Pins are unknown until the supply is up, as on a tester before power is applied.
  logic clk, tmode, order3;
  logic en_sig, en_loop, rst, tsel, mode3, tlvl, tdone;

  sequencer dut (.*);

  logic [5:0] outputs;
  assign outputs = {en_sig, en_loop, rst, tsel, tlvl, tdone};

  // SAMPLING
  // mode3 has no reset and is sampled from the second rising edge after the supply is up,
  // when its two stages have taken the held order3.
  bit sampling = 1'b0;
  int samples = 0;
  int rising_edges = 0;

  always @(posedge clk) rising_edges++;

  task automatic sample(input string where);
    int count;
    count = 0;
    for (int index = 0; index < 6; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    if (rising_edges >= 2 && mode3 !== 1'b0) count++;
    samples++;
    if (count > 0)
      $display("UNKNOWN at %t (%s), tmode %b at power-up: en_sig en_loop rst tsel tlvl tdone are %b, mode3 %b",
               $realtime, where, TMODE_AT_POWER_UP, outputs, mode3);
    unknowns += count;
  endtask

  initial begin
    unknowns = 0;
    #(SAMPLE_OFFSET);
    forever begin
      if (sampling) sample("on the grid");
      #(SAMPLE_STEP);
    end
  end

  always @(clk)
    if (sampling) begin
      #0.001;
      sample("1 ps after a clock edge");
    end

  // STIMULUS
  task automatic normal_cycles(input int count);
    repeat (count) begin
      #(NORMAL_PERIOD / 2) clk = 1'b1;
      #(NORMAL_PERIOD / 2) clk = 1'b0;
    end
  endtask

  task automatic test_cycles(input int count);
    repeat (count) begin
      clk = 1'b1;
      #(TEST_PERIOD / 2) clk = 1'b0;
      #(TEST_PERIOD / 2);
    end
  endtask

  initial begin
    finished = 1'b0;
    #(SUPPLY_UP);
    clk = 1'b0;
    tmode = TMODE_AT_POWER_UP;
    order3 = 1'b0;
    if (TMODE_AT_POWER_UP) begin
      normal_cycles(10);
      #(NORMAL_PERIOD / 4) tmode = 1'b0;
    end
    sampling = 1'b1;
    normal_cycles(20);

    // whole test sequence on the tester's clock
    clk = 1'b1;
    #(MODE_DELAY) tmode = 1'b1;
    #(TEST_PERIOD / 2 - MODE_DELAY) clk = 1'b0;
    #(TEST_PERIOD / 2);
    test_cycles(SEQUENCE_CYCLES);
    clk = 1'b1;
    #(MODE_DELAY) tmode = 1'b0;
    #(TEST_PERIOD / 2 - MODE_DELAY) clk = 1'b0;
    #(TEST_PERIOD / 2);
    normal_cycles(10);

    sampling = 1'b0;
    $display("tmode %b at power-up: %0d unknown outputs in %0d samples", TMODE_AT_POWER_UP, unknowns, samples);
    finished = 1'b1;
  end

endmodule
