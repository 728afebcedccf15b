// Made by tests/cases/icarus/generate.py
module one_xor (a, b, y);
  input a;
  input b;
  output y;
  XOR2xp5_ASAP7_75t_R u1 (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
