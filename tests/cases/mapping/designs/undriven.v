// Net and output without a driver

module undriven (input a, input b, output y, output z);
    wire w;
    assign y = a & w;
endmodule
