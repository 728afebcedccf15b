// Four kit cells: a -> u1 -> u2 -> u3 -> y, and a -> u4 -> z where u4's side input follows a

module tiny(a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  wire n2;
  INVx1_ASAP7_75t_R u1 (
    .A(a),
    .Y(n1)
  );
  XOR2xp5_ASAP7_75t_R u2 (
    .A(n1),
    .B(b),
    .Y(n2)
  );
  NAND2xp33_ASAP7_75t_R u3 (
    .A(n2),
    .B(c),
    .Y(y)
  );
  NAND2xp33_ASAP7_75t_R u4 (
    .A(a),
    .B(n2),
    .Y(z)
  );
endmodule
