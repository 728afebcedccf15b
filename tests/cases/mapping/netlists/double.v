/* Made-up netlist in the form of write_verilog -noattr -noexpr */

module tiny(a, b, y, z);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  output z;
  wire z;
  wire _0_;
  wire \n$1 ;
  MADEUP_NAND2xp33 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  MADEUP_INVx1 _2_ (
    .A(_0_),
    .Y(_0_)
  );
  MADEUP_NOR2xp33 _3_ (
    .A(\n$1 ),
    .B(b),
    .Y(y[0])
  );
  MADEUP_BUFx2 _4_ (
    .A(b),
    .Y(y[1])
  );
  assign z = y[0];
endmodule
