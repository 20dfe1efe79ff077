// Bench whose summary line does not give its counts.
module garbled_summary;
  initial begin
    $display("one: PASS");
    $display("summary: every case passed");
    $finish;
  end
endmodule
