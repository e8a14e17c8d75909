// Testbench of prbs: generator against known sequences, checker flags of a delayed line with flips.
`timescale 1ps / 1ps
module datapath_prbs_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #500 clk = !clk;

  localparam int WORDS = 40;
  localparam int LINE_WORDS = 360;

  // GENERATORS AND CHECKER
  // generator_a pauses once to show that enable holds its state. generator_b runs from
  // reset release and feeds the line.
  logic       enable = 1'b0;
  logic [7:0] tx_a, tx_b;
  logic [7:0] rx_bits;
  logic       err_e, err_o, unused_e, unused_o;

  prbs #(.SEED(7'h7f)) generator_a (.clk, .rst_n, .enable, .tx_bits(tx_a), .rx_bits(8'd0),
    .err_e(unused_e), .err_o(unused_o));
  prbs #(.SEED(7'h15)) generator_b (.clk, .rst_n, .enable(1'b1), .tx_bits(tx_b), .rx_bits,
    .err_e, .err_o);

  // FILES
  logic       expected_a [8 * WORDS];
  logic       expected_b [8 * WORDS];
  logic [7:0] latency [LINE_WORDS];
  logic [7:0] flip [LINE_WORDS];

  function automatic string readable(string name);
    string file_name;
    int handle;
    if (!$value$plusargs({name, "=%s"}, file_name)) $fatal(1, "no +%s", name);
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "cannot read %s", file_name);
    $fclose(handle);
    return file_name;
  endfunction

  initial begin
    $readmemb(readable("expected_a"), expected_a);
    $readmemb(readable("expected_b"), expected_b);
    $readmemh(readable("latency"), latency);
    $readmemh(readable("flip"), flip);
  end

  // LINE
  // Word c after release carries UIs 8c..8c+7 of generator_b. The checker sees decision
  // j of word c as UI 8c + j - latency[c], flipped where flip[c] has a 1.
  int          word = 0;
  logic [63:0] sent = '0;                   // the eight words before this one, oldest first
  logic [71:0] line;

  always @(posedge clk) begin
    sent <= {tx_b, sent[63:8]};
    word <= rst_n ? word + 1 : 0;
  end

  assign line = {tx_b, sent};
  assign rx_bits = word < LINE_WORDS ? 8'(line >> (64 - latency[word])) ^ flip[word]
                                                  : line[71:64];

  // GENERATOR CHECK
  // The word index of generator_a advances only after a cycle with enable high, and
  // generator_b's is the word after release.
  int word_a = 0;
  int compared = 0;
  int failures = 0;

  always @(negedge clk)
    if (rst_n && word_a < WORDS) begin
      compared++;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (expected_a[8 * word_a + bit_index] !== tx_a[bit_index]) failures++;
      if (enable) word_a++;
    end

  always @(negedge clk)
    if (rst_n && word < WORDS)
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (expected_b[8 * word + bit_index] !== tx_b[bit_index]) failures++;

  // CHECKER FLAGS
  // One line a word: 1 for err_e, 2 for err_o.
  int flagged = 0;
  int unknown_flags = 0;

  always @(negedge clk)
    if (rst_n && word < LINE_WORDS) begin
      if ($isunknown(err_e) || $isunknown(err_o)) unknown_flags++;
      if (err_e === 1'b1 || err_o === 1'b1) flagged++;
      $display("datapath.prbs.flags.%0d = %0d", word, 2 * int'(err_o) + int'(err_e));
    end

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    enable <= 1'b1;
    repeat (3) @(posedge clk);
    enable <= 1'b0;
    @(posedge clk);
    enable <= 1'b1;
    wait (word == LINE_WORDS);
    @(posedge clk);
    $display("datapath.prbs.words = %0d", compared);
    $display("datapath.prbs.failures = %0d", failures);
    $display("datapath.prbs.flagged_words = %0d", flagged);
    $display("datapath.prbs.unknown_flags = %0d", unknown_flags);
    $finish;
  end

endmodule
