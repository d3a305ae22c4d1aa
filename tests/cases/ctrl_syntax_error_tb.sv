module ctrl_syntax_error_tb;
  initial begin
    $display("checks = 1")
    $display("failures = 0");
  end
endmodule
