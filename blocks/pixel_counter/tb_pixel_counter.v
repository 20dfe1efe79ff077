// Self-checking bench of the pixel counter against a behavioural count of its hits.
`timescale 1ns/1ps
module tb_pixel_counter;
  // 20 ns is four times the carry chain's 5 ns in the cells' specify delays, so a miss is in the function, not the timing
  localparam real PERIOD = 20.0;
  // A hit reaches Q within two clock periods and OUT within three.
  localparam integer SETTLE = 4;

  reg CLK = 1'b0;
  reg RST = 1'b0;
  reg HIT = 1'b0;
  reg SHUTTER = 1'b0;
  reg SEL = 1'b0;
  wire [7:0] Q;
  wire OVF, PAR, OUT;

  pixel_counter dut (
    .CLK(CLK), .RST(RST), .HIT(HIT), .SHUTTER(SHUTTER), .SEL(SEL),
    .Q(Q), .OVF(OVF), .PAR(PAR), .OUT(OUT));

  always #(PERIOD / 2) CLK = ~CLK;

  // BEHAVIOURAL MODEL
  // Hits counted while SHUTTER is high, stopping at 256, where Q reads 00 with OVF high.
  reg [8:0] count = 9'd0;

  always @(posedge HIT)
    if (!RST && SHUTTER && count != 9'd256)
      count = count + 9'd1;

  always @(posedge CLK)
    if (RST)
      count = 9'd0;

  wire [7:0] model_q = count[7:0];
  wire model_ovf = count[8];
  wire model_par = ^{model_q, model_ovf};
  wire model_out = SEL ? model_par & !SHUTTER : model_ovf;

  // CHECKS
  integer cases = 0;
  integer passed = 0;
  integer step;
  integer miss_step;
  reg case_ok;
  reg [10:0] expected, seen;

  task start_case;
    begin
      case_ok = 1'b1;
      step = 0;
    end
  endtask

  // Compares {Q, OVF, PAR, OUT} with the model and keeps the first miss of the case
  task check;
    begin
      step = step + 1;
      if (case_ok && {Q, OVF, PAR, OUT} !== {model_q, model_ovf, model_par, model_out}) begin
        case_ok = 1'b0;
        miss_step = step;
        expected = {model_q, model_ovf, model_par, model_out};
        seen = {Q, OVF, PAR, OUT};
      end
    end
  endtask

  task end_case(input [8 * 40 - 1:0] name);
    begin
      cases = cases + 1;
      if (case_ok) begin
        passed = passed + 1;
        $display("%0s: PASS (%0d checks, Q=%h OVF=%b PAR=%b OUT=%b)",
                 name, step, Q, OVF, PAR, OUT);
      end else
        $display("%0s: FAIL at check %0d of %0d, expected Q=%h OVF=%b PAR=%b OUT=%b, seen Q=%h OVF=%b PAR=%b OUT=%b",
                 name, miss_step, step, expected[10:3], expected[2], expected[1], expected[0],
                 seen[10:3], seen[2], seen[1], seen[0]);
    end
  endtask

  // STIMULUS
  // RST is held over two whole clock periods, changing while CLK is low.
  task reset;
    begin
      @(negedge CLK) RST = 1'b1;
      repeat (2) @(negedge CLK);
      RST = 1'b0;
      settle;
    end
  endtask

  // Waits out the latency and stops a quarter period into CLK high, where
  // Q is still and the read-out latch is open.
  task settle;
    begin
      repeat (SETTLE) @(posedge CLK);
      #(PERIOD / 4);
    end
  endtask

  // HIT rises offset ns after a rising CLK edge and stays high for width ns
  task hit(input real offset, input real width);
    begin
      @(posedge CLK);
      #(offset) HIT = 1'b1;
      #(width) HIT = 1'b0;
      settle;
    end
  endtask

  integer i;

  initial begin
    // RESET THEN ONE HIT
    start_case;
    SHUTTER = 1'b1;
    reset;
    check;
    hit(0.3 * PERIOD, 0.2 * PERIOD);
    check;
    end_case("reset then one hit");

    // HITS ACROSS THE CLOCK PHASE
    start_case;
    reset;
    for (i = 0; i < 16; i = i + 1) begin
      hit(i * PERIOD / 16, 0.2 * PERIOD);
      check;
    end
    end_case("hits across the clock phase");

    // LONG HITS
    start_case;
    reset;
    hit(0.37 * PERIOD, 0.3 * PERIOD);
    check;
    hit(0.37 * PERIOD, 1 * PERIOD);
    check;
    hit(0.37 * PERIOD, 3 * PERIOD);
    check;
    hit(0.37 * PERIOD, 10 * PERIOD);
    check;
    end_case("hits held 0.3, 1, 3 and 10 periods");

    // HIT DURING RESET
    // The pulse lies wholly inside RST, more than a period clear of either edge
    start_case;
    reset;
    hit(0.3 * PERIOD, 0.2 * PERIOD);
    check;
    @(negedge CLK) RST = 1'b1;
    #(1.2 * PERIOD) HIT = 1'b1;
    #(1.5 * PERIOD) HIT = 1'b0;
    #(1.3 * PERIOD) RST = 1'b0;
    settle;
    check;
    end_case("hit during reset");

    // HIT OUTSIDE THE SHUTTER
    start_case;
    reset;
    SHUTTER = 1'b0;
    hit(0.3 * PERIOD, 0.2 * PERIOD);
    check;
    SHUTTER = 1'b1;
    settle;
    hit(0.3 * PERIOD, 0.2 * PERIOD);
    check;
    end_case("hit outside the shutter");

    // OVERFLOW
    start_case;
    reset;
    for (i = 0; i < 300; i = i + 1) begin
      hit(0.3 * PERIOD, 0.2 * PERIOD);
      check;
    end
    end_case("300 hits");

    // RESET AFTER THE OVERFLOW
    start_case;
    check;
    reset;
    check;
    for (i = 0; i < 3; i = i + 1) begin
      hit(0.3 * PERIOD, 0.2 * PERIOD);
      check;
    end
    end_case("reset after overflow, three hits");

    // READ-OUT
    // Seven hits give PAR high with OVF low, so that OUT tells SEL's choices apart
    start_case;
    reset;
    for (i = 0; i < 7; i = i + 1)
      hit(0.3 * PERIOD, 0.2 * PERIOD);
    SEL = 1'b1;
    settle;
    check;
    @(negedge CLK) SHUTTER = 1'b0;
    settle;
    check;
    @(negedge CLK) SEL = 1'b0;
    settle;
    check;
    @(negedge CLK) SEL = 1'b1;
    settle;
    check;
    end_case("read-out with SEL high and low");

    $display("summary: %0d cases, %0d passed, %0d failed", cases, passed, cases - passed);
    if (passed != cases)
      $fatal(1, "tb_pixel_counter: %0d of %0d cases failed", cases - passed, cases);
    $finish;
  end
endmodule
