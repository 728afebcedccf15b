// Output with two drivers, which Yosys resolves with a warning

module conflict (input a, input b, output y);
    assign y = a & b;
    assign y = a | b;
endmodule
