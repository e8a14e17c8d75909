// Eight UI a clk to four UI a clk2x, the first half-word from the clk2x edge halfway through its clk cycle.
module gear84 (
  input  logic       clk, clk2x, rst_n,
  input  logic [7:0] bits,
  input  logic       user,
  output logic [3:0] half_bits,
  output logic       half_user,
  output logic       half_first);

  // WORD PHASE
  // toggle flips at every clk edge and seen copies it at every clk2x edge, so the two
  // agree from the edge halfway through a clk cycle to the next clk edge.
  logic toggle;
  logic seen;

  always_ff @(posedge clk)
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= !toggle;

  always_ff @(posedge clk2x)
    seen <= toggle;

  assign half_first = toggle == seen;

  // HALVES
  // The clk2x edge that coincides with a clk edge still sees the old word and takes its
  // second half. These registers load on every edge, in reset too, so they carry no
  // reset.
  always_ff @(posedge clk2x) begin
    half_bits <= half_first ? bits[7:4] : bits[3:0];
    half_user <= user;
  end

endmodule
