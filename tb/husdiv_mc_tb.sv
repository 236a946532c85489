// Self-checking bench of the modulus register closed around the prescaler's model.
`timescale 1ps / 1ps

module husdiv_mc_tb;

  localparam int INPUT_PERIOD = 400;  // 2.5 GHz
  localparam int OUTPUT_MIN   = 32 * INPUT_PERIOD;
  // MC keeps out of the register's window at the MC pin: 0.8 ns before OUT rising (the flow's
  // netlist at the slow corner, input buffer included) to 0.25 ns after
  localparam int SETUP        = 800;
  localparam int HOLD         = 250;
  // a swallow counter's register moves MC a clock-to-Q after OUT rises
  localparam int CLOCK_TO_Q_MIN = 300;
  localparam int CLOCK_TO_Q_MAX = 500;
  localparam int MIN_PERIODS  = 400;  // fewer checked periods than this is a failure
  localparam int MIN_EACH     = 100;  // and fewer than this of either modulus

  logic fin = 1'b0;
  logic mc = 1'b0;
  logic rstn = 1'b1;
  logic mcq, out;

  integer seed = 32'd3233;
  int failures = 0;
  int checked = 0;
  int by32 = 0;
  int by33 = 0;
  int unknown_samples = 0;

  husdiv_mc dut (.OUT(out), .RSTN(rstn), .MC(mc), .MCQ(mcq));
  husdiv_model divider (.fin(fin), .mcq(mcq), .out(out));

  always #(INPUT_PERIOD / 2) fin = ~fin;

  function automatic int draw(int low, int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // CHECKER
  // input cycles between OUT rising edges against the modulus that MC and RSTN set at the edge
  // that opens the period; RSTN low before the decision forces 32
  int cycles = 0;
  bit running = 1'b0;
  bit expect33 = 1'b0;
  bit reset_seen = 1'b0;

  always @(negedge rstn) reset_seen = 1'b1;

  always @(posedge fin) begin
    cycles++;
    // each signal alone: Icarus gives $isunknown of a concatenation as 1 whatever its bits
    if (reset_seen && ($isunknown(out) || $isunknown(mcq))) unknown_samples++;
  end

  always @(negedge out)
    if (!rstn) expect33 = 1'b0;

  always @(posedge out) begin
    if (running) begin
      checked++;
      if (expect33) by33++;
      else by32++;
      if (cycles != (expect33 ? 33 : 32)) begin
        failures++;
        if (failures <= 10)
          $display("period ending at %0t ps: %0d input cycles, expected %0d", $time, cycles,
                   expect33 ? 33 : 32);
      end
    end
    expect33 = rstn && mc;
    running  = 1'b1;
    cycles   = 0;
  end

  // MC DRIVERS
  // a pulse-swallow counter clocked by OUT: MC high for swallow of every modulus periods
  task automatic swallow(int periods, int swallowed, int rounds);
    for (int step = 0; step < periods * rounds; step++) begin
      @(posedge out);
      mc <= #(draw(CLOCK_TO_Q_MIN, CLOCK_TO_Q_MAX)) ((step + 1) % periods) < swallowed;
    end
  endtask

  // up to two changes a period, anywhere outside the register's window
  task automatic random_mc(int periods);
    int budget, wait_time;
    repeat (periods) begin
      @(posedge out);
      #(HOLD);
      budget = OUTPUT_MIN - SETUP - HOLD;
      repeat (draw(0, 2)) begin
        wait_time = draw(0, budget);
        #(wait_time) mc = draw(0, 1);
        budget -= wait_time;
      end
    end
  endtask

  // RSTN from the synthesizer's logic, clocked by OUT like MC
  task automatic reset_for(int periods);
    @(posedge out);
    rstn <= #(CLOCK_TO_Q_MIN) 1'b0;
    repeat (periods) @(posedge out);
    rstn <= #(CLOCK_TO_Q_MIN) 1'b1;
  endtask

  // SEQUENCE
  initial begin
    #(INPUT_PERIOD) rstn = 1'b0;
    repeat (3) @(posedge out);
    rstn <= #(CLOCK_TO_Q_MIN) 1'b1;

    swallow(5, 2, 8);
    swallow(4, 1, 8);
    swallow(7, 6, 4);
    swallow(2, 1, 10);
    swallow(3, 0, 4);
    random_mc(250);

    // held in reset with MC high: every period divides by 32
    @(posedge out);
    mc <= #(CLOCK_TO_Q_MIN) 1'b1;
    reset_for(4);
    random_mc(50);

    @(posedge out);
    if (checked < MIN_PERIODS) failures += MIN_PERIODS - checked;
    if (by32 < MIN_EACH) failures += MIN_EACH - by32;
    if (by33 < MIN_EACH) failures += MIN_EACH - by33;
    failures += unknown_samples;
    $display("periods checked: %0d, %0d by 32 and %0d by 33; unknown samples: %0d", checked, by32,
             by33, unknown_samples);
    $display("failures = %0d", failures);
    $finish;
  end

  // a run that stops dividing never reaches its last period
  initial begin
    #(1000 * OUTPUT_MIN);
    $display("no end of the sequence after 1000 output periods");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
