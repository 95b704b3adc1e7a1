//------------------------------------------------------------------------------
// angmod_clock_gate.sv    Latch-based clock gate
//------------------------------------------------------------------------------

module angmod_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

`else

  logic enable_latched;

  // The latch is open while clk is low, so enable may change after the rising
  // edge without cutting the pulse.
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;

`endif

endmodule
