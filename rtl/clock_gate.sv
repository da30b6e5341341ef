// Clock gate of a latch transparent on the low clock phase and an AND gate.

// The flow maps this module to the kit's integrated clock-gate cell, which
// has the same latch and AND, so this model serves simulation and lint only.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clock = clk & enable_latched;

endmodule
