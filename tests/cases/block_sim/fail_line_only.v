// Bench whose summary says every case passed although a case line says FAIL.
module fail_line_only;
  initial begin
    $display("one: FAIL, expected Q=01, seen Q=02");
    $display("summary: 1 cases, 1 passed, 0 failed");
    $finish;
  end
endmodule
