// Latch-based clock gate whose enable can change only while the clock is low.

module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_low;

  always_latch
    if (!clk) enable_low = enable;

  assign gated = clk & enable_low;

endmodule
