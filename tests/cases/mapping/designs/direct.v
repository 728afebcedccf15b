// Ports wired straight to ports, which must map to buffers

module direct (input a, input b, input [1:0] c, output y1, output y2, output y3, output [1:0] z);
    assign y1 = a & b;
    assign y2 = a & b;
    assign y3 = a;
    assign z = {c[0], c[1]};
endmodule
