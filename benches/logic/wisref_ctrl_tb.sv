// Self-checking testbench of wisref_ctrl against a behavioural model.
`timescale 1ns / 1ps

module wisref_ctrl_tb;

  localparam realtime PERIOD = 156.25ns;  // 6.4 MHz
  localparam realtime DRIVE = 40ns;  // inputs change this long after a rising edge
  localparam int READY_CLOCKS = 2048;
  localparam int CHOP_HALF = 16;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic [1:0] mode = 2'b00;
  wire chop_clk;
  wire ready;

  int failures = 0;
  int ready_rises = 0;
  int expected_rises = 0;
  int seed = 12345;  // random mode changes

  wisref_ctrl dut (
      .clk(clk),
      .reset_n(reset_n),
      .mode(mode),
      .chop_clk(chop_clk),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // BEHAVIOURAL MODEL
  int released_clocks = 0;  // rising edges since reset release
  int chopping_clocks = 0;  // rising edges since chopping (re)started
  logic expect_chop = 1'b0;
  logic expect_ready = 1'b0;

  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      released_clocks = 0;
      chopping_clocks = 0;
      expect_chop = 1'b0;
      expect_ready = 1'b0;
    end else begin
      released_clocks = released_clocks + 1;
      expect_ready = (released_clocks >= READY_CLOCKS);
      case (mode)
        2'b00: begin
          expect_chop = ((chopping_clocks / CHOP_HALF) % 2) == 1;
          chopping_clocks = chopping_clocks + 1;
        end
        2'b10: begin
          expect_chop = 1'b1;
          chopping_clocks = 0;
        end
        default: begin
          expect_chop = 1'b0;
          chopping_clocks = 0;
        end
      endcase
    end
  end

  // CHECKS
  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("%0t: %s (mode %b, reset_n %b, chop_clk %b/%b, ready %b/%b, %0d clocks since release)",
               $realtime, what, mode, reset_n, chop_clk, expect_chop, ready, expect_ready, released_clocks);
  endtask

  task automatic compare(input string when);
    if (chop_clk !== expect_chop) fail({"chop_clk differs from the model ", when});
    if (ready !== expect_ready) fail({"ready differs from the model ", when});
  endtask

  // every output on every cycle, sampled between edges
  always @(negedge clk) compare("at the falling edge");

  // ready must rise exactly READY_CLOCKS rising edges after the release, checked apart from the model
  logic ready_before = 1'b0;
  always @(negedge clk) begin
    if (ready === 1'b1 && ready_before !== 1'b1) begin
      ready_rises++;
      if (released_clocks != READY_CLOCKS)
        fail($sformatf("ready rose %0d clocks after the release", released_clocks));
    end
    if (ready === 1'b1 && released_clocks < READY_CLOCKS) fail("ready is high early");
    ready_before = ready;
  end

  // STIMULUS
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_mode(input logic [1:0] value);
    @(posedge clk);
    #(DRIVE) mode = value;
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(DRIVE) reset_n = 1'b1;
  endtask

  // asserted between edges, as a power-on reset may be
  task automatic assert_reset(input realtime offset);
    @(posedge clk);
    #(offset) reset_n = 1'b0;
    #1ns compare("just after reset was asserted");
  endtask

  // to a whole settling time, so that ready must rise once
  task automatic settle();
    clocks(READY_CLOCKS + 40);
    expected_rises++;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // from reset, chopping
    clocks(4);
    release_reset();
    settle();

    // holds entered and left at several points of the half-period
    clocks(5);
    set_mode(2'b10);
    clocks(40);
    set_mode(2'b00);
    clocks(21);
    set_mode(2'b01);
    clocks(37);
    set_mode(2'b00);
    clocks(9);
    set_mode(2'b11);
    clocks(3);
    set_mode(2'b10);
    clocks(2);
    set_mode(2'b01);
    set_mode(2'b00);
    clocks(15);
    set_mode(2'b10);
    set_mode(2'b00);
    clocks(16);
    set_mode(2'b11);
    set_mode(2'b00);
    clocks(70);

    // reset during the settling count, and the count starts again
    assert_reset(100ns);
    clocks(3);
    release_reset();
    clocks(1000);
    assert_reset(20ns);
    release_reset();
    clocks(700);
    set_mode(2'b10);
    clocks(300);
    set_mode(2'b00);
    clocks(READY_CLOCKS);
    expected_rises++;

    // release in a hold, settling in it
    assert_reset(60ns);
    set_mode(2'b10);
    release_reset();
    settle();
    set_mode(2'b01);
    clocks(50);
    set_mode(2'b00);
    clocks(80);

    // random modes, the count going on across them
    assert_reset(120ns);
    release_reset();
    repeat (400) begin
      set_mode($urandom(seed) % 4);
      seed = seed + 1;
      clocks($urandom(seed) % 24);
      seed = seed + 1;
    end
    if (released_clocks >= READY_CLOCKS) expected_rises++;
    set_mode(2'b00);
    clocks(100);

    // reset while ready is high
    assert_reset(90ns);
    clocks(5);

    if (ready_rises != expected_rises) fail($sformatf("ready rose %0d times, %0d expected", ready_rises, expected_rises));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
