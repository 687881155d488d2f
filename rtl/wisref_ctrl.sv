// Chop clock divider and settling timer of the WISREF bandgap reference.

module wisref_ctrl (
    input  logic       clk,      // 6.4 MHz system clock
    // ready counts clocks only, so reset_n must be asserted whenever VDD of the reference is below 2.7 V,
    // brown-outs included; a dip of VDD without a reset leaves ready high while VREF recovers.
    input  logic       reset_n,  // host power-on reset, released synchronously to clk
    input  logic [1:0] mode,     // synchronous to clk
    output logic       chop_clk, // 200 kHz, low in phase 1
    output logic       ready
);

  localparam logic [1:0] MODE_CHOP = 2'b00;
  localparam logic [1:0] MODE_HOLD_HIGH = 2'b10;

  localparam int DIVIDER_WIDTH = 5;  // 32 system clocks per chop period
  localparam int SETTLE_WIDTH = 12;  // 2048 system clocks, 64 chop periods

  logic [DIVIDER_WIDTH-1:0] divider;
  logic [SETTLE_WIDTH-1:0] settle;

  // CHOP CLOCK
  // The divider is cleared in the hold modes, so a return to chopping restarts the half-period with a full
  // phase 1. This avoids a short phase after a hold.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      divider  <= '0;
      chop_clk <= 1'b0;
    end else if (mode == MODE_CHOP) begin
      divider  <= divider + 1'b1;
      chop_clk <= divider[DIVIDER_WIDTH-1];
    end else begin
      divider  <= '0;
      chop_clk <= (mode == MODE_HOLD_HIGH);
    end
  end

  // SETTLING TIMER
  // The top bit is ready, and the count stops there. It counts system clocks whatever the mode.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) settle <= '0;
    else if (!settle[SETTLE_WIDTH-1]) settle <= settle + 1'b1;
  end

  assign ready = settle[SETTLE_WIDTH-1];

endmodule
