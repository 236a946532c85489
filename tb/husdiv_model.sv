// Behavioural model of the prescaler, dividing by 33 when MCQ is high and by 32 otherwise.
`timescale 1ps / 1ps

module husdiv_model #(
    parameter int HIGH_CYCLES = 16,  // OUT rises as the count wraps to 0 and falls at 16
    parameter int DECISION    = 20   // the divide-by-4/5 decision, four input periods after OUT falls
) (
    input  logic fin,
    input  logic mcq,
    output logic out
);

  logic [5:0] count   = '0;
  logic [5:0] modulus = 6'd32;

  // the period that OUT rising opens takes MCQ as the modulus OR sees it at the decision
  always @(posedge fin) begin
    if (count == DECISION) modulus <= 6'd32 + {5'd0, mcq};
    count <= (count == modulus - 6'd1) ? 6'd0 : count + 6'd1;
  end

  assign out = count < HIGH_CYCLES;

endmodule
