// Derlo clock qualifier

module derlo_qual (
  input  logic clk_in,
  input  logic rst_n,
  input  logic en,
  output logic ready,
  output logic clk_out
);

  logic clear_n;
  logic started;
  logic gate_open;

  // Clear while disabled or in reset. EN rises only while the oscillator holds its clock low, so
  // the release never races a clock edge.
  // always_comb runs once at time zero after the flip-flops wait on their clear, so a clear held
  // low from time zero still reaches them in simulation. A continuous assignment can settle
  // before they wait, and READY then stays unknown until the second clock rise.
  always_comb clear_n = rst_n & en;

  // count the first full period
  always_ff @(posedge clk_in or negedge clear_n)
    if (!clear_n) started <= 1'b0;
    else started <= 1'b1;

  always_ff @(posedge clk_in or negedge clear_n)
    if (!clear_n) ready <= 1'b0;
    else ready <= started;

  // Latch the gate while clk_in is low, so it opens in the low phase before the edge that ends the
  // first period and closes only after clk_in has fallen.
  always_latch
    if (!rst_n) gate_open = 1'b0;
    else if (!clk_in) gate_open = started;

  // gate the clock
  assign clk_out = clk_in & gate_open;

endmodule
