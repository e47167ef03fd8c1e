// One counter bit with its clock at a port, for the period check of OpenSTA.
module min_period_top (CLK, RESET_B, Q, Q_N);
    input CLK;
    input RESET_B;
    output Q;
    output Q_N;

    bl_tcnt_1 bit0 (.T(1'b1), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
