// Testbench of ramdac behind gear84: codes of a PRBS word stream through two tables, then direct codes.
`timescale 1ps / 1ps
module datapath_ramdac_tb;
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

  // CHAIN
  logic [7:0]  bits;
  logic        user;
  logic [3:0]  half_bits;
  logic        half_user, half_first;
  logic [23:0] table_free;
  logic        table_new;
  logic        direct;
  logic [11:0] direct_codes;
  logic [11:0] codes;
  logic        code_user, swap;

  gear84 gear (.clk, .clk2x, .rst_n, .bits, .user, .half_bits, .half_user, .half_first);
  ramdac dac (.clk2x, .rst_n, .bits(half_bits), .first(half_first), .user(half_user), .table_free,
    .table_new, .direct, .direct_codes, .codes, .code_user, .swap);

  // FILES
  localparam int WORDS = 32;
  logic [7:0]  words [WORDS];
  logic [23:0] expected [WORDS];
  logic [23:0] table_a, table_b;
  int          change;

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
    $readmemh(readable("words"), words);
    $readmemh(readable("expected"), expected);
    if (!$value$plusargs("table_a=%h", table_a)) $fatal(1, "no +table_a");
    if (!$value$plusargs("table_b=%h", table_b)) $fatal(1, "no +table_b");
    if (!$value$plusargs("change=%d", change)) $fatal(1, "no +change");
  end

  // STIMULUS
  // Word c is on bits through clk cycle c after release. Table B is written at the clk
  // edge that starts cycle change + 1, where word change is on its way through ramdac.
  // Direct codes follow the words: word DIRECT_A from the edge of cycle DIRECT, DIRECT_B
  // from the next, and off again from the one after. A word of direct codes reaches
  // ramdac a half at a time, selected by gear84's phase one clk2x cycle late: ramdac
  // looks up a first half while that copy is high.
  localparam int DIRECT = WORDS + 4;
  localparam logic [23:0] DIRECT_A = 24'o3407_1625;
  localparam logic [23:0] DIRECT_B = 24'o5216_7043;
  logic [23:0] direct_word;
  int cycle = -1;

  always @(posedge clk) cycle <= rst_n ? cycle + 1 : -1;

  assign bits = cycle >= 0 && cycle < WORDS ? words[cycle] : 8'd0;
  assign user = cycle >= 0 && cycle < WORDS && cycle % 3 == 1;
  assign table_free = cycle <= change ? table_a : table_b;
  assign table_new = cycle == change + 1;
  assign direct = cycle == DIRECT || cycle == DIRECT + 1;
  assign direct_word = cycle == DIRECT ? DIRECT_A : DIRECT_B;
  logic        first_seen;

  always @(posedge clk2x) first_seen <= half_first;

  assign direct_codes = first_seen ? direct_word[11:0] : direct_word[23:12];

  // CHECK
  // Word c leaves on phy_code two clk cycles later, its first half in the clk2x cycle
  // that starts with clk cycle c + 2.
  int failures = 0;
  int compared = 0;
  int user_failures = 0;
  int swaps = 0;
  int swap_word = -1;
  int second_half_swaps = 0;
  int direct_failures = 0;
  int unknown = 0;

  always @(negedge clk2x)
    if (rst_n && cycle >= 0) begin
      int word;
      logic [11:0] wanted;
      word = cycle - 2;
      if ($isunknown(codes) || $isunknown(code_user) || $isunknown(swap)) unknown++;
      if (swap === 1'b1) begin
        swaps++;
        if (clk) swap_word = word;
        else second_half_swaps++;
      end
      if (word >= 0 && word < WORDS) begin
        compared++;
        if (codes !== (clk ? expected[word][11:0] : expected[word][23:12])) failures++;
        if (code_user !== (word % 3 == 1)) user_failures++;
      end
      if (cycle >= DIRECT && cycle <= DIRECT + 3) begin
        // the words around the direct codes are all zero, so the table gives T[0] in every slot
        wanted = cycle == DIRECT + 1 ? (clk ? DIRECT_A[11:0] : DIRECT_A[23:12])
                 : cycle == DIRECT + 2 ? (clk ? DIRECT_B[11:0] : DIRECT_B[23:12]) : {4{table_b[2:0]}};
        if (codes !== wanted) direct_failures++;
      end
    end

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    wait (cycle == DIRECT + 4);
    @(posedge clk);
    $display("datapath.ramdac.halves = %0d", compared);
    $display("datapath.ramdac.failures = %0d", failures);
    $display("datapath.ramdac.user_failures = %0d", user_failures);
    $display("datapath.ramdac.swaps = %0d", swaps);
    $display("datapath.ramdac.swap_word = %0d", swap_word);
    $display("datapath.ramdac.second_half_swaps = %0d", second_half_swaps);
    $display("datapath.ramdac.direct_failures = %0d", direct_failures);
    $display("datapath.ramdac.unknown = %0d", unknown);
    $finish;
  end

endmodule
