// ----------------------------------------------------------------------------
// calibrator_reset.sv    Reset test of the calibrator outputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibrator_reset;

  localparam int RESET_CLOCKS   = 8;
  localparam int RELEASE_CLOCKS = 200;
  localparam int CHECKS         = 2 + RESET_CLOCKS + RELEASE_CLOCKS;

  logic       clk;
  logic       rst_n;
  logic [3:0] settle;
  logic       below;
  logic       above;
  logic [3:0] code;
  logic       locked;
  logic       fail;

  int seed = 1;
  int unknown_bits;
  int checks;

  calibrator dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .settle (settle),
    .below  (below),
    .above  (above),
    .code   (code),
    .locked (locked),
    .fail   (fail)
  );

  // output check
  task automatic check_outputs(input string when);
    logic [5:0] outputs;
    int         count;
    outputs = {fail, locked, code};
    count   = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        count++;
    if (count != 0)
      $display("unknown output at %0t (%s): fail %b locked %b code %b",
               $time, when, fail, locked, code);
    unknown_bits += count;
    checks++;
  endtask

  task automatic random_inputs;
    settle = $random(seed);
    below  = $random(seed);
    above  = $random(seed);
  endtask

  // 10 MHz clock, unknown for its first half period
  initial begin
    clk = 1'bx;
    #50 clk = 1'b0;
    forever #50 clk = ~clk;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    unknown_bits = 0;
    checks       = 0;

    // Reset falls from unknown, so the asynchronous reset sees a real edge
    // once every process is already waiting on it.
    rst_n  = 1'bx;
    settle = 'x;
    below  = 1'bx;
    above  = 1'bx;
    #10 rst_n = 1'b0;

    // reset before any clock edge
    #10 check_outputs("reset before any clock");

    // reset with unknown inputs
    for (int cycle = 0; cycle < RESET_CLOCKS / 2; cycle++) begin
      @(negedge clk);
      check_outputs("reset with unknown inputs");
    end

    // reset with random inputs
    for (int cycle = 0; cycle < RESET_CLOCKS / 2; cycle++) begin
      random_inputs();
      @(negedge clk);
      check_outputs("reset with random inputs");
    end

    // Release between edges so that no rising edge races it.
    settle = 4'd0;
    below  = 1'b1;
    above  = 1'b0;
    #25 rst_n = 1'b1;
    #1 check_outputs("reset released");

    // defined random inputs after release
    for (int cycle = 0; cycle < RELEASE_CLOCKS; cycle++) begin
      @(negedge clk);
      check_outputs("after release");
      below = $random(seed);
      above = $random(seed);
    end

    if (checks != CHECKS) begin
      $display("made %0d checks of %0d", checks, CHECKS);
      $fatal(1);
    end
    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
