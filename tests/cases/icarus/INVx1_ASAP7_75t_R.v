// Made by tests/cases/icarus/generate.py, in the form of the built cell models, with made-up delays
`timescale 1ps/1fs

`celldefine
module INVx1_ASAP7_75t_R (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (15.0000, 16.0000);
  endspecify
endmodule
`endcelldefine
