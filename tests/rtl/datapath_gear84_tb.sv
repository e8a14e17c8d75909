// Testbench of gear84: half-word order, user and first-half flags against the clk edges.
`timescale 1ps / 1ps
module datapath_gear84_tb;
  logic clk = 1'b0;
  logic clk2x = 1'b0;
  logic rst_n = 1'b0;

  // CLOCKS
  // Both clocks change in one process so that their common edges fall in one time step.
  always begin
    #250 clk = 1'b1; clk2x = 1'b1;
    #250 clk2x = 1'b0;
    #250 clk = 1'b0; clk2x = 1'b1;
    #250 clk2x = 1'b0;
  end

  logic [7:0] bits;
  logic       user;
  logic [3:0] half_bits;
  logic       half_user;
  logic       half_first;

  gear84 gear (.clk, .clk2x, .rst_n, .bits, .user, .half_bits, .half_user, .half_first);

  // STIMULUS
  // Word c is on bits through clk cycle c after release, as a clk register would hold it.
  localparam int WORDS = 24;
  logic [7:0] sent [WORDS];
  logic       sent_user [WORDS];
  int         cycle = -1;

  initial
    for (int word = 0; word < WORDS; word++) begin
      sent[word] = 8'(word * 37 + 11);
      sent_user[word] = word % 3 == 1;
    end

  always @(posedge clk) cycle <= rst_n ? cycle + 1 : -1;

  assign bits = cycle >= 0 && cycle < WORDS ? sent[cycle] : 8'd0;
  assign user = cycle >= 0 && cycle < WORDS ? sent_user[cycle] : 1'b0;

  // CHECK
  // The first half of word c must fill the clk2x cycle that starts halfway through clk
  // cycle c, and its second half the one that starts with clk cycle c + 1. With
  // +second_first the bench expects the opposite order.
  bit second_first;
  int failures = 0;
  int halves = 0;
  int first_halves = 0;

  initial second_first = $test$plusargs("second_first");

  always @(negedge clk2x)
    if (rst_n) begin
      int word;
      logic upper;
      word = clk ? cycle - 1 : cycle;
      upper = clk ^ second_first;
      if (word >= 0 && word < WORDS) begin
        halves++;
        first_halves += int'(half_first === 1'b1);
        if (half_bits !== (upper ? sent[word][7:4] : sent[word][3:0])) failures++;
        if (half_first !== !upper) failures++;
        if (half_user !== sent_user[word]) failures++;
      end
    end

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (WORDS + 3) @(posedge clk);
    $display("datapath.gear84.halves = %0d", halves);
    $display("datapath.gear84.first_halves = %0d", first_halves);
    $display("datapath.gear84.failures = %0d", failures);
    $finish;
  end

endmodule
