module made_up_top (a, b, c, y);
  input a;
  input b;
  input c;
  output y;

  MADEUP_OAI21 u1 (.A(a), .B(b), .C(c), .Y(y));
endmodule
