// Output tied to a constant, for a library without tie cells

module constant (input a, input b, output y, output k);
    assign y = a & b;
    assign k = 1'b1;
endmodule
