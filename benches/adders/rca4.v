// Behavioural 4-bit adder, mapped onto the kit's cells for the kit comparison.
module rca4 (A, B, CI, S, CO);
    input [3:0] A;
    input [3:0] B;
    input CI;
    output [3:0] S;
    output CO;

    assign {CO, S} = A + B + CI;
endmodule
