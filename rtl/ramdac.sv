// Per-pin RAM-DAC table look-up, four UI a clk2x over b[n+1], b[n], b[n-1], b[n-2].
module ramdac (
  input  logic        clk2x, rst_n,
  input  logic [3:0]  bits,
  input  logic        first,
  input  logic        user,
  input  logic [23:0] table_free,
  input  logic        table_new,
  input  logic        direct,
  input  logic [11:0] direct_codes,
  output logic [11:0] codes,
  output logic        code_user,
  output logic        swap);

  // WINDOW
  // Half-word h is coded while h + 1 is on bits, which gives b[4h + 4].
  logic [3:0] current;
  logic [1:0] tail;                         // b[4h - 2], b[4h - 1]
  logic       current_user;
  logic [6:0] window;                       // window[k] = b[4h - 2 + k]

  logic [4:0] transition_q;                 // the transitions below, known a cycle ahead

  always_ff @(posedge clk2x) begin
    current <= bits;
    tail <= current[3:2];
    current_user <= user;
    transition_q <= {bits[3:1] ^ bits[2:0], bits[0] ^ current[3], current[3] ^ current[2]};
  end

  assign window = {bits[0], current, tail};

  // TRANSITIONS
  // With T[15 - i] = 7 - T[i] the code is b[n+1] ^ T[e ^ {3{b[n+1]}}] for
  // e = 4 b[n] + 2 b[n-1] + b[n-2]. That entry is the Gray decode of the transitions
  // (d[n], d[n-1], d[n-2]), d[k] = b[k] ^ b[k+1], so the table is reordered once and each
  // UI selects with its own three transitions.
  logic [5:0]  transition;                  // transition[k] = d[4h - 2 + k]
  logic [23:0] by_transition;               // entries 0, 1, 3, 2, 7, 6, 4, 5

  assign transition = {window[6] ^ window[5], transition_q};
  assign by_transition = {table_free[15 +: 3], table_free[12 +: 3], table_free[18 +: 3],
                          table_free[21 +: 3], table_free[6 +: 3], table_free[9 +: 3],
                          table_free[3 +: 3], table_free[0 +: 3]};

  // LOOK-UP
  // The table is read straight from the pin bank, which writes it at a clk edge. A
  // first half-word is looked up in the clk2x cycle that starts at a clk edge and its
  // second half in the one after, so both halves of a word see one table. The codes
  // wait one more clk2x cycle so that a first half-word leaves at a clk edge. Direct
  // codes take the place of the table term and its inversion.
  logic [11:0] looked_up, coded;
  logic        coded_user, coded_swap;

  // The last UI's newest transition comes from bits, late in the cycle, so both halves of
  // the table are read ahead and that transition only selects between them.
  always_comb
    for (int slot = 0; slot < 4; slot++) begin
      logic [3:0] hit;
      hit = direct ? 4'd0 : 4'd1 << transition[slot +: 2];
      for (int code_bit = 0; code_bit < 3; code_bit++) begin
        logic [3:0] older, newer;
        for (int pattern = 0; pattern < 4; pattern++) begin
          older[pattern] = by_transition[3 * pattern + code_bit];
          newer[pattern] = by_transition[3 * (pattern + 4) + code_bit];
        end
        looked_up[3 * slot + code_bit] = ((transition[slot + 2] ? |(newer & hit) : |(older & hit))
                                          | (direct & direct_codes[3 * slot + code_bit]))
                                         ^ (window[slot + 3] & !direct);
      end
    end

  // The half-word on bits is a second half exactly when the coded one is a first half.
  always_ff @(posedge clk2x) begin
    coded <= looked_up;
    coded_user <= current_user;
    coded_swap <= table_new && !first;
  end

  // OUTPUTS
  // No register here carries a reset: each loads on every edge, in reset too, from
  // inputs known by then. rst_n would otherwise be a clk to clk2x path with the whole
  // reset tree of desmo_host on it.
  logic unused_reset;

  assign unused_reset = rst_n;

  always_ff @(posedge clk2x) begin
    codes <= coded;
    code_user <= coded_user;
    swap <= coded_swap;
  end

endmodule
