// Made by tests/cases/icarus/generate.py
module pulse (a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1;
  wire n2;
  INVx1_ASAP7_75t_R u0 (
    .A(a),
    .Y(n1)
  );
  XOR2xp5_ASAP7_75t_R u1 (
    .A(a),
    .B(n1),
    .Y(y)
  );
  INVx1_ASAP7_75t_R u2 (
    .A(n1),
    .Y(n2)
  );
  AOI22xp33_ASAP7_75t_R u3 (
    .A1(a),
    .A2(b),
    .B1(n1),
    .B2(n2),
    .Y(z)
  );
endmodule
