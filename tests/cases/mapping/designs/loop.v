// Combinational loop, which check -assert refuses before mapping

module loop (input a, input b, output y);
    wire w;
    assign w = ~(y & a);
    assign y = ~(w & b);
endmodule
