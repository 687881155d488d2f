// Reset testbench of wisref_ctrl: every output must be known once reset is asserted.
`timescale 1ns / 1ps

module wisref_ctrl_reset_tb;

  localparam realtime PERIOD = 156.25ns;
  localparam realtime DRIVE = 40ns;
  localparam int RUN_CLOCKS = 2100;  // past the rise of ready

  // all inputs start unknown
  logic clk;
  logic reset_n;
  logic [1:0] mode;
  wire chop_clk;
  wire ready;

  int unknown_outputs = 0;
  int samples = 0;

  wisref_ctrl dut (
      .clk(clk),
      .reset_n(reset_n),
      .mode(mode),
      .chop_clk(chop_clk),
      .ready(ready)
  );

  task automatic sample(input string when);
    samples++;
    if ($isunknown(chop_clk)) begin
      unknown_outputs++;
      $display("%0t: chop_clk is %b %s", $realtime, chop_clk, when);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("%0t: ready is %b %s", $realtime, ready, when);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // asynchronous assertion with the clock and mode still unknown
    #100ns reset_n = 1'b0;
    #1ns sample("after reset, clock stopped");

    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    repeat (4) begin
      @(negedge clk);
      sample("in reset, mode unknown");
    end

    @(posedge clk);
    #(DRIVE) mode = 2'b00;
    @(posedge clk);
    #(DRIVE) reset_n = 1'b1;

    repeat (RUN_CLOCKS) begin
      @(negedge clk);
      sample("after release");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
