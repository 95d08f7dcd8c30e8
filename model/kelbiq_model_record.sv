// Record of the model: one held input sample a period in, out (out3 with +order3) out.
`timescale 1ns / 1ps
module kelbiq_model_record;

  localparam real PERIOD = 100.0;
  localparam real INPUT_DELAY = 4.0;     // input steps after the rising edge
  localparam real READ_DELAY = 1.0;

  logic clk = 1'b0;
  logic order3 = 1'b0;
  real x = 0.0;
  real out, out3, test;

  kelbiq_model dut (
    .clk(clk), .x(x),
    .en_sig(1'b1), .en_loop(1'b1), .rst(1'b0), .tsel(1'b0), .order3(order3),
    .out(out), .out3(out3), .test(test)
  );

  initial begin
    string input_path, output_path;
    int input_file, output_file;
    real value;

    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "record: no +input=PATH");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "record: no +output=PATH");
    order3 = $test$plusargs("order3") ? 1'b1 : 1'b0;
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "record: cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "record: cannot open %s", output_path);

    // PERIODS
    // x(n) is applied after rising edge n, and y(n) is read just after rising edge n + 1.
    // order3 is captured as the first phase 1 ends, so the section takes no charge in the
    // first period.
    #(PERIOD / 2) clk = 1'b1;
    #(READ_DELAY);
    while ($fscanf(input_file, "%f", value) == 1) begin
      #(INPUT_DELAY - READ_DELAY) x = value;
      #(PERIOD / 2 - INPUT_DELAY) clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
      #(READ_DELAY) $fwrite(output_file, "%.17e %.17e\n", x, order3 ? out3 : out);
    end
    $fclose(output_file);
    $finish;
  end

endmodule
