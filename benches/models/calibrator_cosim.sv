// ----------------------------------------------------------------------------
// calibrator_cosim.sv    Calibrator wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector, so the bridge order cannot move.
module calibrator_cosim (
  input  wire [3:0] in,   // {above, below, rst_n, clk}
  output wire [5:0] out   // {fail, locked, code[3:0]}
);

  calibrator core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .below  (in[2]),
    .above  (in[3]),
    .settle (4'd0),
    .code   (out[3:0]),
    .locked (out[4]),
    .fail   (out[5])
  );

endmodule
