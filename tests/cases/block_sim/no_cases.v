// Bench that ran no case.
module no_cases;
  initial begin
    $display("summary: 0 cases, 0 passed, 0 failed");
    $finish;
  end
endmodule
