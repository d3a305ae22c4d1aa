module ctrl_one_failure_tb;
  initial begin
    $display("FAIL only case: 4 strobes, expected 5");
    $display("checks = 3");
    $display("failures = 1");
    $finish;
  end
endmodule
