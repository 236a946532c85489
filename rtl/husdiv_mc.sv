// The prescaler's modulus register, clocked by OUT and cleared by RSTN.
module husdiv_mc (
    input  logic OUT,   // the prescaler's output, this register's clock
    input  logic RSTN,
    input  logic MC,
    output logic MCQ
);

  always_ff @(posedge OUT or negedge RSTN)
    if (!RSTN) MCQ <= 1'b0;
    else       MCQ <= MC;

endmodule
