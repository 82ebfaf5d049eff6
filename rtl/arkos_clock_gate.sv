// Latch-based clock gate: the kit cell in synthesis, a model of it in simulation

module arkos_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  logic gate_out;

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gate_out)
  );

  // The gate alone gives a 2 ns edge on some eighty clock pins, slow enough for
  // the timer flops to race through, so a clock buffer drives them instead.
  sky130_fd_sc_hd__clkbuf_8 buffer (
    .A (gate_out),
    .X (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
