// Inverter slice.
`timescale 1ns / 1ps
`celldefine
module bl_inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
