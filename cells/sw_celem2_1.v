`timescale 1ns/1ps
`celldefine
module sw_celem2_1 (A, B, Y);
  input A, B;
  output Y;
  reg state;

  initial state = 1'bx;

  // inverting C-element: falls when both inputs are high, rises when both are low, holds otherwise
  always @(A or B)
    if (A === 1'b1 && B === 1'b1)
      state = 1'b0;
    else if (A === 1'b0 && B === 1'b0)
      state = 1'b1;
    else if (A !== 1'b0 && B !== 1'b0 && state !== 1'b0)
      state = 1'bx;
    else if (A !== 1'b1 && B !== 1'b1 && state !== 1'b1)
      state = 1'bx;

  assign Y = state;
endmodule
`endcelldefine
