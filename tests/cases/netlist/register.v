/* a flip-flop with buffered ports, as the flow writes it */
module husdiv_mc (MC,
    MCQ,
    OUT,
    RSTN);
 input MC;
 output MCQ;
 input OUT;
 input RSTN;

 wire net1;
 wire net2;

 test_flop \MCQ$_DFF_PN0_  (.D(net1),
    .Q(net2),
    .RESET_B(RSTN),
    .CLK(OUT));
 // the output buffer
 test_buffer output2 (.X(MCQ),
    .A(net2));
 test_buffer input1 (.A(MC),
    .X(net1));
endmodule
