// Four-bit adder and logic unit for the default-script mapping test.

module alu4 (
    input  [3:0] a,
    input  [3:0] b,
    input  [1:0] op,
    input        carry_in,
    output [3:0] y,
    output       carry_out,
    output       zero
);

    // OPERATIONS
    // 00 adds with carry_in, 01 is a AND b, 10 is a OR b, 11 is a XOR b.
    // Carry_out is the adder's in every operation.
    wire [4:0] sum = a + b + carry_in;

    assign y = op == 2'b00 ? sum[3:0]
             : op == 2'b01 ? a & b
             : op == 2'b10 ? a | b
             : a ^ b;
    assign carry_out = sum[4];
    assign zero = ~|y;

endmodule
