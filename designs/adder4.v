// Four-bit adder with carry in

module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout,
    output       gt,
    output       allset
);

    assign {cout, sum} = a + b + cin;
    assign gt = a > b;
    assign allset = !(a[3] & b[3] & cin);

endmodule
