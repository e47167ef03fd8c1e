// 4-bit ripple-carry adder of four bl_fa_1 slices, the carry passed up the column.
module rca4 (A, B, CI, S, CO);
    input [3:0] A;
    input [3:0] B;
    input CI;
    output [3:0] S;
    output CO;

    wire [2:0] C;

    bl_fa_1 bit0 (.A(A[0]), .B(B[0]), .CI(CI), .S(S[0]), .CO(C[0]));
    bl_fa_1 bit1 (.A(A[1]), .B(B[1]), .CI(C[0]), .S(S[1]), .CO(C[1]));
    bl_fa_1 bit2 (.A(A[2]), .B(B[2]), .CI(C[1]), .S(S[2]), .CO(C[2]));
    bl_fa_1 bit3 (.A(A[3]), .B(B[3]), .CI(C[2]), .S(S[3]), .CO(CO));
endmodule
