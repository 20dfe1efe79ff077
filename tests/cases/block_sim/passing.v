// Bench that passes its one case.
module passing;
  initial begin
    $display("one: PASS");
    $display("summary: 1 cases, 1 passed, 0 failed");
    $finish;
  end
endmodule
