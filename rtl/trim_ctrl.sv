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
  logic       first_answer;
  logic       answer_changed;
  logic [4:0] trial_code;
  logic [4:0] next_code;

  // SEARCH STEP
  always_comb begin
    trial_code = b;
    if (cmp) trial_code[bit_index] = 1'b0;
    next_code = trial_code;
    if (bit_index != 3'd0) next_code[bit_index - 3'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b              <= 5'b10000;
      bit_index      <= 3'd4;
      phase          <= 3'd0;
      running        <= 1'b1;
      strobe         <= 1'b0;
      done           <= 1'b0;
      range_err      <= 1'b0;
      first_answer   <= 1'b0;
      answer_changed <= 1'b0;
    end else if (running) begin
      if (phase == 3'(STROBE_PHASE)) begin
        strobe <= 1'b0;
        phase  <= 3'd0;
        b      <= next_code;

        if (bit_index == 3'd4) first_answer <= cmp;
        else if (cmp != first_answer) answer_changed <= 1'b1;

        if (bit_index == 3'd0) begin
          running <= 1'b0;
          done    <= 1'b1;
          range_err <= !(answer_changed || (cmp != first_answer))
                       && (trial_code == 5'd0 || trial_code == 5'd31);
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        phase  <= phase + 3'd1;
        strobe <= (phase == 3'(STROBE_PHASE - 1));
      end
    end
  end

endmodule
