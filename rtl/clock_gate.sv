// Latch-based clock gate
`timescale 1ns/1ps

module clock_gate (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic en_i,
  output logic clk_o
);

  // Keep the clock running while reset is asserted: an RTL flip-flop with asynchronous reset
  // takes its reset value only at an event, and a reset held from time zero has none.
  logic enable;
  assign enable = en_i || !rst_ni;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_gate (
    .CLK  (clk_i),
    .GATE (enable),
    .GCLK (clk_o)
  );
`else
  // the kit cell's function: enable latched while the clock is low
  logic enable_latched;

  always_latch begin
    if (!clk_i) begin
      enable_latched = enable;
    end
  end

  assign clk_o = clk_i & enable_latched;
`endif

endmodule
