// Flat-vector wrapper of trim_ctrl for ngspice d_cosim.

`timescale 1ps / 1ps

module trim_ctrl_cosim (
  input  logic [2:0] inputs,     // clk, rst_n, cmp
  output logic [7:0] outputs     // b[4:0], strobe, done, range_err
);

  trim_ctrl controller (
    .clk       (inputs[2]),
    .rst_n     (inputs[1]),
    .cmp       (inputs[0]),
    .b         (outputs[7:3]),
    .strobe    (outputs[2]),
    .done      (outputs[1]),
    .range_err (outputs[0])
  );

endmodule
