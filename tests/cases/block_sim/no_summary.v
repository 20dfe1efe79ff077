// Bench that stops before its summary line.
module no_summary;
  initial begin
    $display("one: PASS");
    $finish;
  end
endmodule
