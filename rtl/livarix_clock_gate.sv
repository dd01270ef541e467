// Lane clock gate

`timescale 1ps / 1ps

module livarix_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  // Use the kit's integrated gate
  // A latch and an AND mapped apart would leave their skew to placement, and the gated edge could
  // then be clipped or doubled.
  sg13g2_lgcp_1 cell (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated)
  );
`else
  logic open;

  // Latch the enable while the clock is low
  always_latch
    if (!clk)
      open <= enable;

  assign gated = clk & open;
`endif

endmodule
