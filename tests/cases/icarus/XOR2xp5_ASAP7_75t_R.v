// Made by tests/cases/icarus/generate.py, in the form of the built cell models, with made-up delays
`timescale 1ps/1fs

`celldefine
module XOR2xp5_ASAP7_75t_R (A, B, Y);
  input A;
  input B;
  output Y;

  xor (Y, A, B);

  specify
    (A => Y) = (80.0000, 90.0000);
    (B => Y) = (85.0000, 95.0000);
  endspecify
endmodule
`endcelldefine
