// Reset test of the modulus register, which fails on any unknown output once RSTN is low.
`timescale 1ps / 1ps

module husdiv_mc_reset_tb;

  localparam int STEP = 1000;

  // OUT, MC and RSTN start undriven
  logic out = 1'bz;
  logic mc = 1'bz;
  logic rstn = 1'bz;
  logic mcq;
  int unknown_outputs = 0;
  int checks = 0;

  husdiv_mc dut (.OUT(out), .RSTN(rstn), .MC(mc), .MCQ(mcq));

  task automatic check(string when);
    checks++;
    if ($isunknown(mcq)) begin
      unknown_outputs++;
      $display("MCQ unknown (%b) %s", mcq, when);
    end
  endtask

  task automatic clock;
    #(STEP) out = 1'b1;
    #(STEP) out = 1'b0;
  endtask

  initial begin
    #(STEP) rstn = 1'b0;
    #(STEP) check("after RSTN falls, OUT and MC undriven");

    out = 1'bx;
    mc = 1'bx;
    #(STEP) check("in reset, OUT and MC unknown");

    out = 1'b0;
    mc = 1'b1;
    repeat (3) begin
      clock();
      check("in reset, clocked with MC high");
    end

    rstn = 1'b1;
    #(STEP) check("after RSTN rises, before OUT rises");
    clock();
    check("after the first OUT rising edge");

    if (checks != 7) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
