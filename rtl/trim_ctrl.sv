// Binary-search controller for the mixer gate-bias trim.

`timescale 1ps / 1ps

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,        // high when the replica reads below the reference
  output logic [4:0] b,
  output logic       strobe,
  output logic       done,
  output logic       range_err
);

  localparam int WAIT_CYCLES = 4;
  localparam int STROBE_PHASE = WAIT_CYCLES + 1;

  logic [2:0] bit_index;
  logic [2:0] phase;
  logic       running;
  logic       zero_check;        // extra strobe at code 0
  logic [4:0] trial_code;
  logic [4:0] next_code;

  // SEARCH STEP
  always_comb begin
    trial_code = b;
    if (cmp) trial_code[bit_index] = 1'b0;
    next_code = trial_code;
    if (bit_index != 3'd0) next_code[bit_index - 3'd1] = 1'b1;
  end

  // SEQUENCE
  // The search never strobes code 0 itself, so a search that ends there strobes it once more
  // after the usual wait. Only a second answer of "below" means the range is missed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b          <= 5'b10000;
      bit_index  <= 3'd4;
      phase      <= 3'd0;
      running    <= 1'b1;
      zero_check <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
      range_err  <= 1'b0;
    end else if (running) begin
      if (phase == 3'(STROBE_PHASE)) begin
        strobe <= 1'b0;
        phase  <= 3'd0;

        if (zero_check) begin
          running   <= 1'b0;
          done      <= 1'b1;
          range_err <= cmp;
        end else begin
          b <= next_code;
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
          end else if (trial_code == 5'd0) begin
            zero_check <= 1'b1;
          end else begin
            running   <= 1'b0;
            done      <= 1'b1;
            range_err <= (trial_code == 5'd31);
          end
        end
      end else begin
        phase  <= phase + 3'd1;
        strobe <= (phase == 3'(STROBE_PHASE - 1));
      end
    end
  end

endmodule
