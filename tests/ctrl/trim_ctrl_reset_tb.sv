`timescale 1ps / 1ps

module trim_ctrl_reset_tb;

  localparam int PERIOD = 20000;    // 50 MHz, ps

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] b;
  logic       strobe;
  logic       done;
  logic       range_err;

  int seed = 5;

  `include "bench_common.svh"

  // OUTPUT WATCH
  // From the first reset on, every output edge and every clock edge is looked at.
  bit reset_seen;
  bit in_reset;
  bit unknown_seen;
  bit moved;

  always @(b or strobe or done or range_err) begin
    if (in_reset) moved = 1'b1;
    #0 if (reset_seen && unknown({b, strobe, done, range_err})) unknown_seen = 1'b1;
  end

  always @(posedge clk or negedge clk) begin
    #1 if (reset_seen && unknown({b, strobe, done, range_err})) unknown_seen = 1'b1;
  end

  // COMPARATOR
  // Random answers after each strobe, and noise on cmp while reset holds the controller.
  bit noisy;

  always @(posedge strobe) if (!noisy) #1000 cmp = $random(seed);

  always begin
    #7300;
    if (noisy) cmp = ($random(seed) % 3 == 0) ? 1'bx : $random(seed);
  end

  // STEPS
  task automatic expect_reset_state;
    #1000 check(b === 5'd16 && strobe === 1'b0 && done === 1'b0 && range_err === 1'b0,
                $sformatf("1 ns into reset: code %b, strobe %b, done %b, range_err %b",
                          b, strobe, done, range_err));
  endtask

  task automatic hold_reset(input int clocks);
    moved = 1'b0;
    in_reset = 1'b1;
    noisy = 1'b1;
    repeat (clocks) @(posedge clk);
    #4000;
    in_reset = 1'b0;
    check(!moved, "an output moved during reset");
    noisy = 1'b0;
    rst_n = 1'b1;
  endtask

  task automatic run_to_done;
    for (int n = 0; n < 60 && done !== 1'b1; n++) @(posedge clk);
    check(done === 1'b1, "no done within 60 clocks of reset");
    repeat (10) @(posedge clk);
  endtask

  initial begin
    // POWER-UP
    case_name = "power-up";
    repeat (2) @(posedge clk);
    #5000 rst_n = 1'b0;
    reset_seen = 1'b1;
    expect_reset_state;
    hold_reset(15);

    case_name = "first search";
    run_to_done;

    // RESET BETWEEN CLOCK EDGES DURING A SEARCH
    case_name = "reset between edges";
    @(negedge clk) #3000 rst_n = 1'b0;
    expect_reset_state;
    hold_reset(3);
    repeat (20) @(posedge clk);
    #6000 rst_n = 1'b0;
    expect_reset_state;
    hold_reset(10);
    run_to_done;

    // RESET ON A CLOCK EDGE
    case_name = "reset on a clock edge";
    repeat (13) @(posedge clk);
    rst_n = 1'b0;
    expect_reset_state;
    hold_reset(10);
    run_to_done;

    // A SHORT RESET PULSE
    case_name = "short reset pulse";
    @(negedge clk) #2000 rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #1000 check(b === 5'd16 && strobe === 1'b0 && done === 1'b0 && range_err === 1'b0,
                "a 0.5 ns reset pulse left the controller out of its reset state");
    run_to_done;

    case_name = "whole test";
    check(!unknown_seen, "an output was X or Z after the first reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    $display("reset test stopped by its time limit");
    $fatal(1);
  end

endmodule
