// Self-checking testbench of the test sequencer driving the filter's real-number model.
`timescale 1ns / 1ps
module sequencer_tb;

  // TESTER TIMING (ns)
  localparam real TEST_PERIOD = 400.0;
  localparam real NORMAL_PERIOD = 100.0;
  localparam real MODE_DELAY = 100.0;     // tmode moves this long after a rising edge
  localparam real CLOCK_STOP = 2000.0;    // low time of a stopped cycle
  localparam real LEVEL_DELAY = 500.0;    // into the stop
  localparam real INPUT_DELAY = 4.0;      // normal-mode input step after the rising edge
  localparam real LOW_LEVEL = -0.12;      // differential, shown as tlvl = 0
  localparam real HIGH_LEVEL = 0.12;
  localparam real NORMAL_INPUT = 0.1;

  // EXPECTED SEQUENCE
  localparam int RETIME_EDGES = 2;
  localparam int RESET_CYCLES = 4;
  localparam int ACCUMULATE_CYCLES = 8;
  localparam int HOLD_CYCLES = 3;
  localparam int LEVEL_EDGES = RESET_CYCLES + ACCUMULATE_CYCLES + HOLD_CYCLES;
  localparam int DONE_EDGE = RETIME_EDGES + 2 * LEVEL_EDGES + 1;
  localparam real G_OVER_D = 16.0 / 31.0;
  localparam real J_OVER_B = 7.0 / 31.0;

  // The ideal parameter file makes the model's charge equations exact, so both readings
  // agree with the unit ratios to double-precision rounding (about 1e-15). One accumulate
  // cycle more or less moves them by 12 %.
  localparam real RATIO_TOLERANCE = 1e-6;
  localparam real NORMAL_TOLERANCE = 1e-9;

  localparam logic [5:0] NORMAL = 6'b110000;   // en_sig en_loop rst tsel tlvl tdone
  localparam logic [5:0] DONE = 6'b000111;

  logic clk = 1'b0;
  logic tmode, order3;
  logic en_sig, en_loop, rst, tsel, mode3, tlvl, tdone;
  real x = 0.0;
  real out, out3, test;

  sequencer dut (.*);

  kelbiq_model filter (
    .clk, .x, .en_sig, .en_loop, .rst, .tsel, .order3(mode3), .out, .out3, .test
  );

  logic [5:0] outputs;
  assign outputs = {en_sig, en_loop, rst, tsel, tlvl, tdone};

  // CHECKS
  int failures = 0;
  bit checking = 1'b0;       // off until the power-up reset has been applied
  bit running = 1'b0;        // tmode has risen and not fallen since
  bit watch_normal = 1'b0;   // any output change fails
  bit restart_pending = 1'b0;
  int edges = 0;             // rising edges since tmode rose

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  function automatic logic [5:0] expected_after(input int count);
    int step;
    logic level;
    if (count <= RETIME_EDGES) return NORMAL;
    if (count >= DONE_EDGE) return DONE;
    step = (count - RETIME_EDGES - 1) % LEVEL_EDGES;
    level = count - RETIME_EDGES - 1 >= LEVEL_EDGES;
    if (step < RESET_CYCLES) return {4'b0010, level, 1'b0};
    if (step < RESET_CYCLES + ACCUMULATE_CYCLES) return {4'b1000, level, 1'b0};
    return {4'b0001, level, 1'b0};
  endfunction

  task automatic check_outputs(input string where);
    logic [5:0] wanted;
    wanted = running ? expected_after(edges) : NORMAL;
    if (outputs !== wanted)
      fail($sformatf("%s, edge %0d after tmode rose: en_sig en_loop rst tsel tlvl tdone are %b, expected %b",
                     where, edges, outputs, wanted));
  endtask

  // Each cycle is checked just after the sequencer's edge and where the core captures.
  always @(posedge clk) begin
    if (restart_pending) edges = RETIME_EDGES;
    else edges++;
    restart_pending = 1'b0;
    if (checking) begin
      #1;
      check_outputs("after the rising edge");
    end
  end

  always @(negedge clk)
    if (checking) check_outputs("at the falling edge");

  always @(negedge tmode)
    if (checking) begin
      #0.001;
      if (outputs !== NORMAL)
        fail($sformatf("outputs %b 1 ps after tmode fell, not normal mode", outputs));
    end

  always @(outputs)
    if (watch_normal) fail($sformatf("outputs moved to %b in normal mode", outputs));

  // MODE LINE TIMING
  // The phase generator captures the mode lines at the falling clk edge, so apart from the
  // clear by tmode they may move only just after a rising edge, and never in normal mode.
  localparam real MOVE_WINDOW = 1.0;     // after the rising edge
  logic [3:0] mode_lines;
  assign mode_lines = {en_sig, en_loop, rst, tsel};
  realtime last_rise = -1.0e9;
  realtime last_fall = -1.0e9;
  int mode_moves = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge tmode) last_fall = $realtime;

  always @(mode_lines)
    if (checking) begin
      mode_moves++;
      if (tmode !== 1'b1) begin
        if ($realtime != last_fall)
          fail($sformatf("mode lines moved to %b with tmode low, %.3f ns after it fell",
                         mode_lines, $realtime - last_fall));
      end else if (clk !== 1'b1 || $realtime - last_rise > MOVE_WINDOW)
        fail($sformatf("mode lines moved to %b with clk %b, %.3f ns after the last rising edge",
                       mode_lines, clk, $realtime - last_rise));
    end

  // ORDER3 RETIMING
  // mode3 must take each new order3 level at the second rising edge after the change, and
  // only just after a rising edge, whatever tmode does.
  int order3_edges = -1;     // rising edges since order3 changed, -1 once mode3 has followed
  int order3_moves = 0;

  always @(order3) order3_edges = 0;

  always @(posedge clk)
    if (order3_edges >= 0) order3_edges++;

  always @(mode3)
    if (checking) begin
      order3_moves++;
      if (clk !== 1'b1 || $realtime - last_rise > MOVE_WINDOW)
        fail($sformatf("mode3 moved to %b with clk %b, %.3f ns after the last rising edge",
                       mode3, clk, $realtime - last_rise));
      if (mode3 !== order3 || order3_edges != 2)
        fail($sformatf("mode3 moved to %b %0d rising edges after order3 went to %b",
                       mode3, order3_edges, order3));
      order3_edges = -1;
    end

  always @(posedge clk)
    if (checking && order3_edges > 2) begin
      #1;
      if (mode3 !== order3)
        fail($sformatf("mode3 is %b %0d rising edges after order3 went to %b",
                       mode3, order3_edges, order3));
    end

  // TESTER
  task automatic set_tmode(input logic value);
    tmode = value;
    running = value;
    edges = 0;
  endtask

  // One cycle of the tester's clock, with tmode set to a value at a given time after the
  // rising edge (negative: left alone).
  task automatic cycle(input real low, input real at, input logic value);
    clk = 1'b1;
    if (at >= 0.0 && at < TEST_PERIOD / 2) begin
      #(at) set_tmode(value);
      #(TEST_PERIOD / 2 - at) clk = 1'b0;
      #(low);
    end else if (at >= TEST_PERIOD / 2) begin
      #(TEST_PERIOD / 2) clk = 1'b0;
      #(at - TEST_PERIOD / 2) set_tmode(value);
      #(TEST_PERIOD / 2 + low - at);
    end else begin
      #(TEST_PERIOD / 2) clk = 1'b0;
      #(low);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) cycle(TEST_PERIOD / 2, -1.0, 1'b0);
  endtask

  task automatic raise_tmode;
    cycle(TEST_PERIOD / 2, MODE_DELAY, 1'b1);
  endtask

  task automatic drop_tmode(input real at);
    cycle(TEST_PERIOD / 2, at, 1'b0);
  endtask

  // The test procedure ends with clk stopped. One more rising edge is given, the clock
  // stays high or falls and stays low, and tmode falls a given time into the stop. The
  // clock then restarts with the edge it stopped before, and the part runs in normal mode.
  task automatic stopped_drop(input logic level, input real at);
    clk = 1'b1;
    if (!level) #(TEST_PERIOD / 2) clk = 1'b0;
    #(at) set_tmode(1'b0);
    #0.001;
    if (mode_lines !== NORMAL[5:2])
      fail($sformatf("mode lines %b 1 ps after tmode fell with clk stopped %b, not normal mode",
                     mode_lines, level));
    #(CLOCK_STOP - at - 0.001);
    if (level) begin
      clk = 1'b0;
      #(TEST_PERIOD / 2);
    end
    cycles(3);
    if (outputs !== NORMAL) fail($sformatf("outputs %b after the clock restarted in normal mode", outputs));
  endtask

  // The clock stays low in the first reset cycle while the tester applies the level
  // that tlvl shows.
  task automatic stopped_cycle(output real level);
    clk = 1'b1;
    #(TEST_PERIOD / 2) clk = 1'b0;
    #(LEVEL_DELAY);
    level = tlvl === 1'b1 ? HIGH_LEVEL : LOW_LEVEL;
    if (tlvl !== 1'b0 && tlvl !== 1'b1) fail("tlvl unknown while the clock is stopped");
    x = level;
    #(CLOCK_STOP - LEVEL_DELAY);
  endtask

  task automatic read_cycle(input logic done, output real first, output real second);
    clk = 1'b1;
    #(TEST_PERIOD / 4);
    first = test;
    second = out;
    if (tsel !== 1'b1) fail("tsel low when the test pins are read");
    if (tdone !== done) fail($sformatf("tdone is %b when level %0d is read", tdone, done));
    #(TEST_PERIOD / 4) clk = 1'b0;
    #(TEST_PERIOD / 2);
  endtask

  // NORMAL MODE AT 10 MHZ
  task automatic normal_mode_run;
    watch_normal = 1'b1;
    for (int count = 0; count < 200; count++) begin
      clk = 1'b1;
      #(INPUT_DELAY) x = NORMAL_INPUT;
      #(NORMAL_PERIOD / 2 - INPUT_DELAY) clk = 1'b0;
      #(NORMAL_PERIOD / 2);
    end
    watch_normal = 1'b0;
    if (!(out - NORMAL_INPUT < NORMAL_TOLERANCE && NORMAL_INPUT - out < NORMAL_TOLERANCE))
      fail($sformatf("the filter's DC output is %.9f V for a %.3f V input in normal mode", out, NORMAL_INPUT));
    x = 0.0;
  endtask

  // WHOLE SEQUENCE WITH READINGS
  task automatic ratio_run;
    real levels [2], first [2], second [2];
    real g_over_d, j_over_b;

    cycles(8);
    raise_tmode;
    cycles(RETIME_EDGES);
    stopped_cycle(levels[0]);
    cycles(LEVEL_EDGES - 2);
    read_cycle(1'b0, first[0], second[0]);
    stopped_cycle(levels[1]);
    cycles(LEVEL_EDGES - 1);
    read_cycle(1'b1, first[1], second[1]);
    cycles(3);
    stopped_drop(1'b0, MODE_DELAY);

    $display("level 0: x %.3f V, v1 %.9f V, v2 %.9f V", levels[0], first[0], second[0]);
    $display("level 1: x %.3f V, v1 %.9f V, v2 %.9f V", levels[1], first[1], second[1]);
    if (levels[1] == levels[0]) begin
      fail("both levels applied are equal, so no ratio can be read");
      return;
    end
    g_over_d = -(first[1] - first[0]) / (ACCUMULATE_CYCLES * (levels[1] - levels[0]));
    j_over_b = -(second[1] - second[0]) / (ACCUMULATE_CYCLES * (levels[1] - levels[0]));
    $display("G/D read %.9f, design %.9f", g_over_d, G_OVER_D);
    $display("J/B read %.9f, design %.9f", j_over_b, J_OVER_B);
    if (!(g_over_d / G_OVER_D - 1.0 < RATIO_TOLERANCE && 1.0 - g_over_d / G_OVER_D < RATIO_TOLERANCE))
      fail($sformatf("G/D reads %.9f against %.9f", g_over_d, G_OVER_D));
    if (!(j_over_b / J_OVER_B - 1.0 < RATIO_TOLERANCE && 1.0 - j_over_b / J_OVER_B < RATIO_TOLERANCE))
      fail($sformatf("J/B reads %.9f against %.9f", j_over_b, J_OVER_B));
  endtask

  // TMODE LOW IN EVERY CYCLE OF THE SEQUENCE
  // Each run drops tmode in phase 1 or phase 2 of one cycle, then checks that the next
  // run starts cleanly.
  real drop_points [2] = '{TEST_PERIOD / 4, 3 * TEST_PERIOD / 4};

  task automatic abort_runs;
    clk = 1'b1;
    #(MODE_DELAY) set_tmode(1'b1);
    #(TEST_PERIOD / 2 - MODE_DELAY) clk = 1'b0;
    #(TEST_PERIOD / 4) set_tmode(1'b0);
    #(TEST_PERIOD / 4);
    cycles(3);

    for (int count = 1; count <= DONE_EDGE + 2; count++)
      foreach (drop_points[index]) begin
        raise_tmode;
        cycles(count - 1);
        drop_tmode(drop_points[index]);
        cycles(3);
      end
  endtask

  // TMODE LOW WITH THE CLOCK STOPPED IN EVERY CYCLE
  // Each cycle of the sequence is stopped high and low, and tmode falls at each quarter
  // period into the stop.
  task automatic stopped_drop_runs;
    for (int count = 1; count <= DONE_EDGE + 2; count++)
      for (int level = 1; level >= 0; level--)
        for (int quarter = 1; quarter <= 4; quarter++) begin
          raise_tmode;
          cycles(count - 1);
          stopped_drop(level[0], quarter * TEST_PERIOD / 4);
        end
  endtask

  // UNUSED STATE CODES
  // The code is written into the state register between edges, so the next edge must
  // take the sequencer to IDLE and the one after that must start the sequence again.
  int deposit_edges [5] = '{RETIME_EDGES + 2, RETIME_EDGES + RESET_CYCLES + 3, LEVEL_EDGES + 1,
                            RETIME_EDGES + LEVEL_EDGES + RESET_CYCLES + 4, DONE_EDGE + 2};

  task automatic unused_state_runs;
    for (int code = 5; code <= 7; code++)
      foreach (deposit_edges[index]) begin
        raise_tmode;
        cycles(deposit_edges[index] - 1);
        clk = 1'b1;
        #(TEST_PERIOD / 4);
        $deposit(dut.state, code[2:0]);
        if (dut.state !== code[2:0]) fail($sformatf("state code %0d could not be written", code));
        restart_pending = 1'b1;
        #(TEST_PERIOD / 4) clk = 1'b0;
        #(TEST_PERIOD / 2);
        clk = 1'b1;
        #1;
        if (dut.state !== 3'd0) fail($sformatf("state code %0d went to %0d, not IDLE", code, dut.state));
        #(TEST_PERIOD / 2 - 1) clk = 1'b0;
        #(TEST_PERIOD / 2);
        cycles(DONE_EDGE - RETIME_EDGES);
        drop_tmode(MODE_DELAY);
        cycles(2);
      end
  endtask

  // ORDER3 AT EVERY OFFSET
  // order3 changes at offsets spread over the normal clock period, just after the falling
  // edge among them, and stays for three periods each time. tmode rises and falls in
  // between with order3 high, which must leave mode3 alone.
  real order3_offsets [12] = '{0.5, 1.0, 3.0, 10.0, 25.0, 49.5, 50.1, 50.3, 50.6, 51.0, 75.0, 99.5};

  // One normal cycle with order3 set to a level at a given time after the rising edge.
  task automatic order3_cycle(input real at, input logic level);
    clk = 1'b1;
    if (at < NORMAL_PERIOD / 2) begin
      #(at) order3 = level;
      #(NORMAL_PERIOD / 2 - at) clk = 1'b0;
      #(NORMAL_PERIOD / 2);
    end else begin
      #(NORMAL_PERIOD / 2) clk = 1'b0;
      #(at - NORMAL_PERIOD / 2) order3 = level;
      #(NORMAL_PERIOD - at);
    end
  endtask

  task automatic normal_cycles(input int count);
    repeat (count) order3_cycle(NORMAL_PERIOD / 4, order3);
  endtask

  task automatic order3_runs;
    foreach (order3_offsets[index])
      for (int level = 1; level >= 0; level--) begin
        order3_cycle(order3_offsets[index], level[0]);
        normal_cycles(3);
        if (mode3 !== level[0]) fail($sformatf("mode3 is %b four edges after order3 went to %b", mode3, level[0]));
      end

    order3_cycle(NORMAL_PERIOD / 4, 1'b1);
    normal_cycles(3);
    raise_tmode;
    cycles(RETIME_EDGES + 2);
    drop_tmode(MODE_DELAY);
    cycles(3);
    if (mode3 !== 1'b1) fail("mode3 fell while tmode rose and fell with order3 high");
    order3_cycle(NORMAL_PERIOD / 4, 1'b0);
    normal_cycles(3);
  endtask

  // RUN
  initial begin
    $timeformat(-9, 3, " ns", 0);

    // tmode and order3 are unknown until the supply is up, then held low
    #1 {tmode, order3} = 2'b00;
    #(NORMAL_PERIOD - 1);
    checking = 1'b1;

    normal_mode_run;
    ratio_run;
    abort_runs;
    stopped_drop_runs;
    unused_state_runs;
    order3_runs;
    $display("%0d mode line moves checked", mode_moves);
    $display("%0d mode3 moves checked", order3_moves);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "sequencer_tb: time limit reached");
  end

endmodule
