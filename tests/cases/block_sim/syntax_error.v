// Bench that does not compile.
module syntax_error;
  initial begin
    $display("summary: 1 cases, 1 passed, 0 failed")
  end
endmodule
