// Made by tests/cases/icarus/generate.py, in the form of the built cell models, with made-up delays
`timescale 1ps/1fs

`celldefine
module AOI22xp33_ASAP7_75t_R (A1, A2, B1, B2, Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
  wire n0;
  wire n1;

  and (n0, A1, A2);
  and (n1, B1, B2);
  nor (Y, n0, n1);

  specify
    (A1 => Y) = (81.0000, 82.0000);
    (A2 => Y) = (83.0000, 84.0000);
    (B1 => Y) = (86.0000, 87.0000);
    (B2 => Y) = (88.0000, 89.0000);
  endspecify
endmodule
`endcelldefine
