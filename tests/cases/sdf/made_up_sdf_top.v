// Made-up netlist for the SDF tests, with one escaped instance name
module made_up_sdf_top (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  wire n2;
  MADEUP_XOR2 u1 (.A(a), .B(b), .Y(n1));
  MADEUP_INV \u2[0]  (.A(n1), .Y(y));
  MADEUP_NAND2 u3 (.A(n1), .B(c), .Y(n2));
  MADEUP_XOR2 u4 (.A(n2), .B(a), .Y(z));
endmodule
