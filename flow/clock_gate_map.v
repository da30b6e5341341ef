module clock_gate (
    input  clk,
    input  enable,
    output gated_clock
);

  sg13g2_lgcp_1 gate_cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clock)
  );

endmodule
