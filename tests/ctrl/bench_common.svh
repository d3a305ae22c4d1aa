// Shared by the controller's Icarus benches: the controller, its clock, the check counts and an X or Z test.
// The including bench declares PERIOD, clk, rst_n, cmp, the outputs and seed before it includes this file.

  trim_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .b         (b),
    .strobe    (strobe),
    .done      (done),
    .range_err (range_err)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECK COUNTS
  int    checks = 0;
  int    failures = 0;
  string case_name;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Icarus misreads $isunknown of a concatenation, so X and Z are found by reduction instead
  function automatic bit unknown(input logic [7:0] value);
    unknown = ((^value) === 1'bx);
  endfunction
