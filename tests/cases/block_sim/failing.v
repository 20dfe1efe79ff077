// Bench whose second case fails, ending with $fatal.
module failing;
  initial begin
    $display("one: PASS");
    $display("two: FAIL, expected Q=01, seen Q=02");
    $display("summary: 2 cases, 1 passed, 1 failed");
    $fatal(1, "failing: 1 of 2 cases failed");
  end
endmodule
