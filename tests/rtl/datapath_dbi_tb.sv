// Testbench of dbi_enc: bytes of five ones invert, bytes of four pass, bypass when disabled.
`timescale 1ps / 1ps
module datapath_dbi_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #500 clk = !clk;

  logic        enable = 1'b0;
  logic [63:0] data = 64'd0;
  logic [63:0] dq_bits;
  logic [7:0]  dbi_bits;

  dbi_enc encoder (.clk, .rst_n, .enable, .data, .dq_bits, .dbi_bits);

  // KNOWN ANSWERS
  // UI 0 has five ones, UI 1 four, UI 2 eight, UI 3 none, UI 4 five, UI 5 four,
  // UI 6 seven, UI 7 two.
  localparam logic [63:0] SENT     = 64'h81_7f_3c_f8_00_ff_0f_1f;
  localparam logic [63:0] ENCODED  = 64'h81_80_3c_07_00_00_0f_e0;
  localparam logic [7:0]  INVERTED = 8'b0101_0101;

  int failures = 0;
  int inverted_count = -1;

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    enable <= 1'b1;
    data <= SENT;
    @(posedge clk);
    enable <= 1'b0;
    @(negedge clk);
    if (dq_bits !== ENCODED) failures++;
    if (dbi_bits !== INVERTED) failures++;
    inverted_count = $countones(dbi_bits);
    @(negedge clk);
    if (dq_bits !== SENT) failures++;
    if (dbi_bits !== 8'd0) failures++;
    $display("datapath.dbi.inverted_uis = %0d", inverted_count);
    $display("datapath.dbi.failures = %0d", failures);
    $finish;
  end

endmodule
