`timescale 1ps / 1ps

module trim_ctrl_tb;

  // TIMING AND MODEL CONSTANTS
  localparam int  PERIOD     = 20000;    // 50 MHz, ps
  localparam int  WAIT       = 80000;    // least code hold before a strobe, ps
  localparam int  BIT_PERIOD = 6 * PERIOD;
  localparam real VG_CODE0   = 720.0;    // mV
  localparam real STEP       = 7.0;      // mV a code
  localparam real TAU        = 16.0;     // VG filter, ns

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'bx;
  logic [4:0] b;
  logic       strobe;
  logic       done;
  logic       range_err;

  int seed = 11;

  `include "bench_common.svh"

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // DAC AND VG FILTER
  real vg;

  always #1000 if (!unknown({3'b000, b})) vg += (VG_CODE0 + STEP * b - vg) * (1.0 - $exp(-1.0 / TAU));

  // REPLICA AND COMPARATOR
  // The replica reads below the reference once VG plus the offset passes the threshold.
  real threshold;    // mV of VG
  real offset;       // mV, input referred

  always @(posedge strobe) #1000 cmp = (vg + offset > threshold);

  // MONITORS
  bit  watching;
  bit  holding;
  bit  unknown_seen;
  bit  early_error;
  bit  moved;
  int  strobes;
  time release_time;
  time code_time;
  time this_rise;
  time previous_rise;
  time done_time;

  always @(b) code_time = $time;

  always @(posedge strobe) if (watching) begin
    this_rise = $time;
    #1;
    strobes++;
    check(done !== 1'b1, "strobe after done");
    check(this_rise - code_time >= WAIT,
          $sformatf("strobe %0d came %0d ps after the code moved", strobes, this_rise - code_time));
    if (strobes == 1)
      check(this_rise - release_time >= WAIT,
            $sformatf("first strobe came %0d ps after reset", this_rise - release_time));
    else
      check(this_rise - previous_rise == BIT_PERIOD,
            $sformatf("strobe %0d came %0d ps after the one before", strobes, this_rise - previous_rise));
    previous_rise = this_rise;
  end

  // The code may move on the edge that ends the strobe, never while it is high.
  always @(negedge strobe) if (watching) begin
    check($time - this_rise == PERIOD, $sformatf("strobe %0d lasted %0d ps", strobes, $time - this_rise));
    check(!(code_time > this_rise && code_time < $time), $sformatf("code moved during strobe %0d", strobes));
  end

  always @(posedge done) if (watching) done_time = $time;

  always @(posedge clk) if (watching) begin
    #1;
    if (unknown({b, strobe, done, range_err})) unknown_seen = 1'b1;
    if (range_err === 1'b1 && done !== 1'b1) early_error = 1'b1;
  end

  always @(b or done or range_err) if (holding) moved = 1'b1;

  // RESET AND RELEASE
  task automatic apply_reset;
    @(negedge clk);
    #3000 rst_n = 1'b0;
    cmp = 1'bx;
    #1000 check(b === 5'd16 && strobe === 1'b0 && done === 1'b0 && range_err === 1'b0,
                $sformatf("state 1 ns into reset: code %0d, strobe %b, done %b, range_err %b",
                          b, strobe, done, range_err));
    repeat (4) @(posedge clk);
    #7000;
  endtask

  task automatic release_reset;
    strobes = 0;
    done_time = 0;
    release_time = $time;
    rst_n = 1'b1;
  endtask

  // ONE PART
  task automatic run_case(input string name, input real threshold_code, input real offset_codes,
                          input int reset_after = 0);
    int  expected_code;
    int  expected_strobes;
    bit  expected_error;
    int  above;
    time first_edge;
    logic [4:0] held_code;
    logic       held_error;

    case_name = name;
    threshold = VG_CODE0 + STEP * threshold_code;
    offset = STEP * offset_codes;

    // The search keeps the highest code that reads above, and code 0 when none does.
    above = 0;
    for (int code = 0; code < 32; code++)
      if (!(VG_CODE0 + STEP * code + offset > threshold)) above++;
    expected_code = (above == 0) ? 0 : above - 1;
    expected_error = (above == 0 || above == 32);
    expected_strobes = (expected_code == 0) ? 6 : 5;

    // RESET
    watching = 1'b0;
    apply_reset;
    vg = VG_CODE0 + STEP * 16;
    unknown_seen = 1'b0;
    early_error = 1'b0;
    watching = 1'b1;
    release_reset;

    // RESET DURING THE SEARCH
    if (reset_after > 0) begin
      wait (strobes == reset_after);
      repeat (2) @(posedge clk);
      holding = 1'b0;
      apply_reset;
      release_reset;
    end

    // SEARCH
    @(posedge clk) first_edge = $time;
    for (int n = 0; n < 50 && done !== 1'b1; n++) @(posedge clk);
    #1;
    check(done === 1'b1, "no done within 50 clocks of reset");
    check(done_time == first_edge + (6 * expected_strobes - 1) * PERIOD,
          $sformatf("done came %0d ps after the first clock, expected %0d ps",
                    done_time - first_edge, (6 * expected_strobes - 1) * PERIOD));
    check(b === 5'(expected_code), $sformatf("code %0d, expected %0d", b, expected_code));
    check(range_err === expected_error, $sformatf("range_err %b, expected %b", range_err, expected_error));
    check(strobes == expected_strobes, $sformatf("%0d strobes, expected %0d", strobes, expected_strobes));

    // HOLD AFTER DONE
    // The comparator is toggled at random to show that nothing listens to it any more.
    held_code = b;
    held_error = range_err;
    moved = 1'b0;
    holding = 1'b1;
    repeat (40) begin
      @(negedge clk) cmp = $random(seed);
      #3000 cmp = $random(seed);
    end
    holding = 1'b0;
    check(!moved && b === held_code && range_err === held_error && done === 1'b1,
          "code, done or range_err moved after done");
    check(!unknown_seen, "unknown output during the search");
    check(!early_error, "range_err before done");
    watching = 1'b0;
  endtask

  // PARTS
  int  codes[6] = '{0, 1, 15, 16, 30, 31};
  real offsets[3] = '{0.0, 0.3, -0.3};
  real threshold_code;
  real offset_codes;
  real margin;

  initial begin
    // RIGHT CODES AT THE ENDS AND THE MIDDLE
    foreach (codes[i])
      foreach (offsets[j])
        run_case($sformatf("code %0d, offset %+0.1f", codes[i], offsets[j]), codes[i] + 0.5, offsets[j]);

    // OUT OF RANGE
    run_case("below code 0", -0.5, 0.0);
    run_case("below code 0, offset +0.3", -0.5, 0.3);
    run_case("below code 0, offset -0.3", -0.5, -0.3);
    run_case("far below code 0", -6.0, 0.0);
    run_case("above code 31", 32.5, 0.0);
    run_case("far above code 31", 40.0, -0.3);

    // OFFSETS THAT MOVE THE CODE
    run_case("code 16, offset +1.3", 16.5, 1.3);
    run_case("code 16, offset -1.3", 16.5, -1.3);
    run_case("code 1, offset +1.3", 1.5, 1.3);
    run_case("code 0, offset -1.3", 0.5, -1.3);
    run_case("code 30, offset -1.3", 30.5, -1.3);

    // RESET DURING THE SEARCH
    run_case("code 9, reset after 2 strobes", 9.5, 0.0, 2);
    run_case("code 0, reset after 5 strobes", 0.5, 0.0, 5);

    // RANDOM PARTS
    // Draws within 0.1 code of a decision are skipped, because VG has not settled that closely.
    for (int n = 0; n < 24; n++) begin
      do begin
        threshold_code = uniform(-1.5, 32.5);
        offset_codes = uniform(-1.5, 1.5);
        margin = 1.0;
        for (int code = 0; code < 32; code++)
          if (code + offset_codes - threshold_code < margin && threshold_code - code - offset_codes < margin)
            margin = (code + offset_codes > threshold_code) ? code + offset_codes - threshold_code
                                                             : threshold_code - code - offset_codes;
      end while (margin < 0.1);
      run_case($sformatf("random part %0d, threshold %0.2f, offset %+0.2f", n, threshold_code, offset_codes),
               threshold_code, offset_codes);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("bench stopped by its time limit");
    $fatal(1);
  end

endmodule
