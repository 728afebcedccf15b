// Back-annotation testbench
`timescale MODEL_TIMESCALE

module ugrafit_testbench;
  reg [INPUT_MSB:0] inputs;
  integer vector;
  reg [8*NAME_BYTES-1:0] toggled;
  reg rising;
  realtime toggled_at;
  reg armed;

OUTPUT_WIRES

  DESIGN_NAME dut (
PORT_CONNECTIONS
  );

  // Print one output transition, timed from the input edge in fs
  task report(input [8*NAME_BYTES-1:0] name, input value);
    if (armed)
      $display("edge %0d %0s %0s %0s %0s %t", vector, toggled, rising ? "rise" : "fall", name,
               value === 1'b1 ? "rise" : value === 1'b0 ? "fall" : "other", $realtime - toggled_at);
  endtask

  // Toggle one input and wait for the design to settle
  task toggle(input integer number, input integer index, input [8*NAME_BYTES-1:0] name);
    begin
      vector = number;
      toggled = name;
      rising = !inputs[index];
      toggled_at = $realtime;
      inputs[index] = rising;
      #SETTLE_TIME;
    end
  endtask

OUTPUT_MONITORS

  initial begin
    $timeformat(-15, 0, "", 0);
    $sdf_annotate("SDF_PATH", dut);
    armed = 0;
    vector = 0;
    toggled = "none";
    rising = 0;
    toggled_at = 0;

    // Settle from all inputs low, then apply the vectors
    inputs = 0;
    #SETTLE_TIME;
    armed = 1;
VECTOR_LIST
    $display("done %0d", vector);
    $finish(0);
  end
endmodule
