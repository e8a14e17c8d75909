// Reset test of one pin's datapath: every input known, then counts outputs with x or z after reset.
`timescale 1ps / 1ps
module reset_datapath_tb;
  logic clk = 1'b0;
  logic clk2x = 1'b0;
  logic rst_n = 1'b0;

  // CLOCKS
  always begin
    #250 clk = 1'b1; clk2x = 1'b1;
    #250 clk2x = 1'b0;
    #250 clk = 1'b0; clk2x = 1'b1;
    #250 clk2x = 1'b0;
  end

  // INPUTS
  // enable stays low through reset, as the control holds it.
  logic        enable = 1'b0;
  logic [63:0] data = 64'h0123_4567_89ab_cdef;
  logic [23:0] table_free = 24'o77770000;

  // CHAIN
  logic [7:0]  tx_bits;
  logic        err_e, err_o;
  logic [63:0] dq_bits;
  logic [7:0]  dbi_bits;
  logic [3:0]  half_bits;
  logic        half_user, half_first;
  logic [11:0] codes;
  logic        code_user, swap;

  prbs generator (.clk, .rst_n, .enable, .tx_bits, .rx_bits(8'h5a), .err_e, .err_o);
  dbi_enc encoder (.clk, .rst_n, .enable, .data, .dq_bits, .dbi_bits);
  gear84 gear (.clk, .clk2x, .rst_n, .bits(tx_bits), .user(enable), .half_bits, .half_user,
    .half_first);
  ramdac dac (.clk2x, .rst_n, .bits(half_bits), .first(half_first), .user(half_user), .table_free,
    .table_new(1'b0), .direct(1'b0), .direct_codes(12'd0), .codes, .code_user, .swap);

  // UNKNOWN OUTPUTS
  localparam int OUTPUTS = 11;
  localparam int CYCLES = 64;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"prbs.tx_bits", "prbs.err_e", "prbs.err_o", "dbi_enc.dq_bits",
                             "dbi_enc.dbi_bits", "gear84.half_bits", "gear84.half_user",
                             "gear84.half_first", "ramdac.codes", "ramdac.code_user", "ramdac.swap"};

  // Sampled between clk2x edges from the first cycle after release
  always @(negedge clk2x)
    if (rst_n) begin
      if ($isunknown(tx_bits)) unknown[0] = 1'b1;
      if ($isunknown(err_e)) unknown[1] = 1'b1;
      if ($isunknown(err_o)) unknown[2] = 1'b1;
      if ($isunknown(dq_bits)) unknown[3] = 1'b1;
      if ($isunknown(dbi_bits)) unknown[4] = 1'b1;
      if ($isunknown(half_bits)) unknown[5] = 1'b1;
      if ($isunknown(half_user)) unknown[6] = 1'b1;
      if ($isunknown(half_first)) unknown[7] = 1'b1;
      if ($isunknown(codes)) unknown[8] = 1'b1;
      if ($isunknown(code_user)) unknown[9] = 1'b1;
      if ($isunknown(swap)) unknown[10] = 1'b1;
    end

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    enable <= 1'b1;
    repeat (CYCLES) @(posedge clk);
    for (int output_index = 0; output_index < OUTPUTS; output_index++)
      if (unknown[output_index]) $display("reset.unknown = %s", names[output_index]);
    $display("reset.outputs = %0d", OUTPUTS);
    $display("reset.cycles = %0d", CYCLES);
    $display("reset.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
