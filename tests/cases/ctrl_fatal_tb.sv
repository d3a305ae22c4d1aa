module ctrl_fatal_tb;
  initial begin
    $display("bench stopped by its time limit");
    $fatal(1);
  end
endmodule
