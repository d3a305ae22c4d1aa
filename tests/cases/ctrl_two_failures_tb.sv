module ctrl_two_failures_tb;
  initial begin
    $display("FAIL first case: code 3, expected 4");
    $display("FAIL second case: range_err 1, expected 0");
    $display("checks = 7");
    $display("failures = 2");
    $finish;
  end
endmodule
