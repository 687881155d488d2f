// Control logic with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module wisref_ctrl_cosim (
    input  wire [3:0] inputs,  // {mode[1], mode[0], reset_n, clk}
    output wire [1:0] outputs  // {ready, chop_clk}
);

  wisref_ctrl control (
      .clk(inputs[0]),
      .reset_n(inputs[1]),
      .mode(inputs[3:2]),
      .chop_clk(outputs[0]),
      .ready(outputs[1])
  );

endmodule
