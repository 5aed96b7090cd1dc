module pucon_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef PUCON_CLOCK_GATE_CELL

  sky130_fd_sc_hd__dlclkp_1 gate_cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );

`else

  // the kit's integrated gate: the enable passes while the clock is low and holds while it is high
  logic open;

  always_latch begin
    if (!clk)
      open = enable;
  end

  assign gated = clk & open;

`endif

endmodule
