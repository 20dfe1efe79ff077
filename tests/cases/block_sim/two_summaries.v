// Bench that prints its summary twice.
module two_summaries;
  initial begin
    $display("one: PASS");
    $display("summary: 1 cases, 1 passed, 0 failed");
    $display("summary: 1 cases, 1 passed, 0 failed");
    $finish;
  end
endmodule
