// INVx8 chains of the path check
// Written with the R cells; the path check writes the same netlist with the cells of each flavour.
module inv8_chains(nor_in, nand_in, low, high, nor_out, nand_out);
  input nor_in;
  wire nor_in;
  input nand_in;
  wire nand_in;
  input low;
  wire low;
  input high;
  wire high;
  output nor_out;
  wire nor_out;
  output nand_out;
  wire nand_out;
  wire nor_1;
  wire nor_2;
  wire nor_3;
  wire nand_1;
  wire nand_2;
  wire nand_3;

  // NOR2xp33 into INVx8
  INVx1_ASAP7_75t_R nor_first (.A(nor_in), .Y(nor_1));
  NOR2xp33_ASAP7_75t_R nor_gate (.A(nor_1), .B(low), .Y(nor_2));
  INVx8_ASAP7_75t_R nor_load (.A(nor_2), .Y(nor_3));
  INVx1_ASAP7_75t_R nor_last (.A(nor_3), .Y(nor_out));

  // NAND3xp33 into INVx8
  INVx1_ASAP7_75t_R nand_first (.A(nand_in), .Y(nand_1));
  NAND3xp33_ASAP7_75t_R nand_gate (.A(high), .B(high), .C(nand_1), .Y(nand_2));
  INVx8_ASAP7_75t_R nand_load (.A(nand_2), .Y(nand_3));
  INVx1_ASAP7_75t_R nand_last (.A(nand_3), .Y(nand_out));
endmodule
