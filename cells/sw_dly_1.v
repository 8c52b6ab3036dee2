`timescale 1ns/1ps
`celldefine
module sw_dly_1 (A, Y);
  input A;
  output Y;

  buf (Y, A);
endmodule
`endcelldefine
