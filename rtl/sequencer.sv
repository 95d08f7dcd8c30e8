// Test-mode sequencer that reads both integrators' capacitor ratios at two DC levels.
module sequencer #(
  parameter int RESET_CYCLES = 4,
  parameter int ACCUMULATE_CYCLES = 8,
  parameter int HOLD_CYCLES = 3
) (
  input  logic clk,
  input  logic tmode,      // weak pull-down on the top
  input  logic order3,     // weak pull-down on the top
  output logic en_sig,
  output logic en_loop,
  output logic rst,
  output logic tsel,
  output logic mode3,
  output logic tlvl,       // level the tester must apply
  output logic tdone
);

  typedef enum logic [2:0] {
    IDLE       = 3'd0,
    RESET      = 3'd1,
    ACCUMULATE = 3'd2,
    HOLD       = 3'd3,
    DONE       = 3'd4
  } state_t;

  // RESET RELEASE
  // tmode low clears everything at once; its rise is retimed to clk by two stages.
  logic armed_meta, armed;

  always_ff @(posedge clk or negedge tmode)
    if (!tmode) {armed, armed_meta} <= 2'b00;
    else        {armed, armed_meta} <= {armed_meta, 1'b1};

  // ORDER RETIMING
  // order3 is a board pin with no relation to clk. Two stages make mode3 move only just
  // after a rising edge, so the phase generator never captures it mid-change. tmode leaves
  // them alone, because the filter's order does not depend on the test mode.
  logic order3_meta;

  always_ff @(posedge clk)
    {mode3, order3_meta} <= {order3_meta, order3};

  // NEXT STATE
  // The state register stays binary, because a one-hot recoding by synthesis would drop
  // the return of the unused codes to IDLE.
  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;
  logic [3:0] count, count_next;
  logic level, level_next;

  always_comb begin
    state_next = state;
    count_next = count + 4'd1;
    level_next = level;
    case (state)
      IDLE: begin
        state_next = RESET;
        count_next = '0;
        level_next = 1'b0;
      end
      RESET:
        if (count == 4'(RESET_CYCLES - 1)) begin
          state_next = ACCUMULATE;
          count_next = '0;
        end
      ACCUMULATE:
        if (count == 4'(ACCUMULATE_CYCLES - 1)) begin
          state_next = HOLD;
          count_next = '0;
        end
      HOLD:
        if (count == 4'(HOLD_CYCLES - 1)) begin
          if (level) state_next = DONE;
          else       state_next = RESET;
          count_next = '0;
          level_next = 1'b1;
        end
      DONE:
        count_next = count;
      default: begin
        state_next = IDLE;
        count_next = '0;
        level_next = 1'b0;
      end
    endcase
  end

  // STATE AND OUTPUTS
  // The outputs are registered from the next state, so the phase generator sees clean
  // levels long before it captures them at the falling clk edge.
  always_ff @(posedge clk or negedge armed)
    if (!armed) begin
      state <= IDLE;
      count <= '0;
      level <= 1'b0;
      {en_sig, en_loop, rst, tsel, tlvl, tdone} <= 6'b110000;
    end else begin
      state <= state_next;
      count <= count_next;
      level <= level_next;
      en_sig  <= state_next == IDLE || state_next == ACCUMULATE;
      en_loop <= state_next == IDLE;
      rst     <= state_next == RESET;
      tsel    <= state_next == HOLD || state_next == DONE;
      tlvl    <= level_next;
      tdone   <= state_next == DONE;
    end

endmodule
