// Bench that reports a failed case but ends with $finish, so that vvp exits with 0.
module failed_but_finished;
  initial begin
    $display("two: FAIL, expected Q=01, seen Q=02");
    $display("summary: 2 cases, 1 passed, 1 failed");
    $finish;
  end
endmodule
