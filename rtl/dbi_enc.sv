// DC bus inversion: a UI's byte goes out inverted when more than four of its bits are 1.
module dbi_enc (
  input  logic        clk, rst_n,
  input  logic        enable,
  input  logic [63:0] data,
  output logic [63:0] dq_bits,
  output logic [7:0]  dbi_bits);

  logic [7:0] invert;

  always_comb
    for (int ui = 0; ui < 8; ui++) begin
      logic [3:0] ones;
      ones = 4'd0;
      for (int dq = 0; dq < 8; dq++)
        ones = ones + 4'(data[8 * ui + dq]);
      invert[ui] = enable && ones > 4'd4;
    end

  // The data registers load on every edge, in reset too, so they carry no reset.
  always_ff @(posedge clk)
    for (int ui = 0; ui < 8; ui++)
      dq_bits[8 * ui +: 8] <= data[8 * ui +: 8] ^ {8{invert[ui]}};

  always_ff @(posedge clk)
    if (!rst_n)
      dbi_bits <= 8'd0;
    else
      dbi_bits <= invert;

endmodule
