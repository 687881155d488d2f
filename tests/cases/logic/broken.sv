// Control logic with a missing semicolon.
module wisref_ctrl (input logic clk, input logic reset_n, input logic [1:0] mode, output logic chop_clk,
                    output logic ready);
  assign chop_clk = 1'b0
  assign ready = 1'b0;
endmodule
