// Measurement engine of the byte: a point's pattern and trial codes on its pins, their settling, and each pin's verdict.
module probe #(
  parameter int RETURN_WORDS = 4                       // decision to rx_dec, words
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,

  // POINT, taken at start
  input  logic        start,
  input  logic [1:0]  kind_in,
  input  logic [2:0]  pattern_in,
  input  logic [3:0]  arg_in,                          // run code, or pulse step (signed)
  input  logic [8:0]  pins_in,                         // pins whose decisions the point reduces
  input  logic [8:0]  direct_in,                       // pins sent the engine's codes
  input  logic [1:0]  length_in,                       // PRBS: 16, 32 or 64 words
  input  logic        vref_in,                         // a VREF of the point may sit anywhere on the ladder
  input  logic        jump_in,                         // VREFs moved by any amount at start
  input  logic [2:0]  step_in,                         // VREFs alone moved by less than 2^n codes at start, 0 none

  // UNIT
  input  logic        engage,                          // the unit's pins hold their trial codes
  input  logic [8:0]  unit_pins,
  input  logic        trial_write,                     // a trial code was written this cycle
  input  logic        trial_vref,                      //   and it may have moved a VREF
  input  logic [3:0]  sel,                             // pin of an alignment

  // PINS
  input  logic [35:0] latencies,
  input  logic [6:0]  trial_vref_e,                    // of the unit's pin
  input  logic        probe_mode,                      // the live codes are a probe's, at the data VREFs
  input  logic [62:0] data_vref_e,
  input  logic [71:0] dec,
  input  logic [8:0]  err_e,
  input  logic [8:0]  err_o,

  // LINE
  input  logic        windowed,                        // the line is ours only in granted slots
  input  logic        grant,
  input  logic [6:0]  idle_left,
  input  logic [5:0]  settle,                          // DAC settling to 1 mV after a full-scale step, words
  input  logic        vref_moved,                      // a live VREF moved at the last edge
  input  logic [2:0]  vref_move,                       // bit length of that move, a cycle later
  input  logic        rx_parity,                       // parity of the word of rx_dec
  output logic [8:0]  applying,                        // live codes follow the trial codes from the next edge
  output logic        test_on,
  output logic [8:0]  direct,
  output logic [8:0]  quiet,
  output logic [23:0] codes_even,
  output logic [23:0] codes_odd,
  output logic [8:0]  use_word,

  // RESULT
  output logic        done,
  output logic [8:0]  pass_e,
  output logic [8:0]  pass_o,
  output logic [8:0]  majority,                        // slicer E's, or the pulse's sampled UI
  output logic [8:0]  majority_o,                      // slicer O's
  output logic        align_found,
  output logic [3:0]  align_latency);

  localparam int PINS = 9;
  localparam logic [1:0] MAJ = 2'd0, MAJ_SLOT = 2'd1, PRBS = 2'd2, ALIGN = 2'd3;
  localparam logic [2:0] RUN = 3'd0, PULSE = 3'd1, SQUARE = 3'd2, ALT = 3'd3, PRBS_REDUCED = 3'd5;

  // DAC settling of a move of fewer than 2^bits codes: SETTLE (bits + 3) / 10 words, in
  // sixteenths, which covers a first-order settle to 1 mV on a ladder of 128 codes.
  function automatic logic [6:0] settle_words(input logic [5:0] full, input logic [2:0] bits);
    logic [4:0]  share;
    logic [10:0] product;
    case (bits)
      3'd0: share = 5'd0;
      3'd1: share = 5'd7;
      3'd2: share = 5'd8;
      3'd3: share = 5'd10;
      3'd4: share = 5'd12;
      3'd5: share = 5'd13;
      3'd6: share = 5'd15;
      default: share = 5'd16;
    endcase
    product = 11'(full) * 11'(share);
    return 7'((product + 11'd15) >> 4);
  endfunction

  function automatic logic [6:0] at_least_three(input logic [6:0] words);
    return words < 7'd3 ? 7'd3 : words;
  endfunction

  // PRBS7 word step from the last seven bits: x[i] = b[n - 7 + i], b[n] = b[n - 7] ^ b[n - 6]
  function automatic logic [14:0] extend(input logic [6:0] last);
    logic [14:0] x;
    x[6:0] = last;
    for (int j = 0; j < 8; j++) x[7 + j] = x[j] ^ x[j + 1];
    return x;
  endfunction

  // COMMAND
  logic [1:0] kind;
  logic [2:0] pattern;
  logic [3:0] arg;
  logic [8:0] pins, direct_pins;
  logic [1:0] length;
  logic       vref_point;
  logic       finish, busy;                            // a point in progress

  always_ff @(posedge clk)
    if (!rst_n) begin
      kind <= '0;
      pattern <= '0;
      arg <= '0;
      pins <= '0;
      direct_pins <= '0;
      length <= '0;
      vref_point <= 1'b0;
    end else if (start && !busy) begin
      kind <= kind_in;
      pattern <= pattern_in;
      arg <= arg_in;
      pins <= pins_in;
      direct_pins <= direct_in;
      length <= length_in;
      vref_point <= vref_in;
    end else if (!engage) begin
      pins <= '0;
      direct_pins <= '0;
      vref_point <= 1'b0;
    end

  always_ff @(posedge clk)
    if (!rst_n || abort) busy <= 1'b0;
    else if (start) busy <= 1'b1;
    else if (finish) busy <= 1'b0;

  // SETTLING TABLE
  // Words for a move of fewer than 2^bits codes, taken from SETTLE a cycle ahead: held at
  // three words or more, and as the words a slot keeps for its restore (two more, or four).
  // Two stages, because the platform's adders ripple: the words first, then the tables.
  logic [6:0] settle_table [8];
  logic [6:0] restore_table [8];
  logic [6:0] settle_three [8];
  logic [6:0] full_three;

  always_ff @(posedge clk)
    for (int bits = 0; bits < 8; bits++)
      if (!rst_n) begin
        settle_table[bits] <= 7'd16;
        restore_table[bits] <= 7'd18;
        settle_three[bits] <= 7'd16;
      end else begin
        settle_table[bits] <= settle_words(settle, 3'(bits));
        restore_table[bits] <= settle_table[bits] < 7'd2 ? 7'd4 : settle_table[bits] + 7'd2;
        settle_three[bits] <= at_least_three(settle_table[bits]);
      end

  always_ff @(posedge clk)
    if (!rst_n) full_three <= 7'd16;
    else full_three <= at_least_three({1'b0, settle});

  // VREF BOUND
  // Distance of the engaged trial VREF E from its pin's data code, as a bit length; a
  // probe keeps the data VREFs. Slicer O stays at its data code except in points marked
  // vref. The bound is a cycle old, which is safe because a trial write that moves a VREF
  // waits a full SETTLE. Units apply trials to one pin, whose data code is taken a cycle
  // ahead.
  logic [6:0] distance_or, unit_data;
  logic [2:0] bound_bits, bound_now, bound_comb;
  logic       bound_any;                               // a unit pin a cycle ago

  always_ff @(posedge clk)
    if (!rst_n) begin
      bound_any <= 1'b0;
      unit_data <= '0;
    end else begin
      bound_any <= unit_pins != 9'd0;
      unit_data <= '0;
      for (int p = 0; p < PINS; p++)
        if (unit_pins[p]) unit_data <= data_vref_e[7 * p +: 7];
    end

  // A trial below its data code by |d| is bounded by the bit length of ~d plus one, as in
  // the pin bank's move measure.
  logic [6:0] below_or;
  logic [2:0] below_bits;
  logic       any_below;

  always_comb begin
    logic [7:0] d;
    d = {1'b0, trial_vref_e} - {1'b0, unit_data};
    distance_or = bound_any && !d[7] ? d[6:0] : 7'd0;
    below_or = bound_any && d[7] ? ~d[6:0] : 7'd0;
    any_below = bound_any && d[7];
    bound_comb = 3'd0;
    below_bits = any_below ? 3'd1 : 3'd0;
    if (!probe_mode) begin
      for (int k = 0; k < 7; k++) begin
        if (distance_or[k]) bound_comb = 3'(k + 1);
        if (below_or[k]) below_bits = k == 6 ? 3'd7 : 3'(k + 2);
      end
      if (below_bits > bound_comb) bound_comb = below_bits;
    end
  end

  always_ff @(posedge clk)
    if (!rst_n) bound_now <= '0;
    else bound_now <= bound_comb;

  assign bound_bits = vref_point ? 3'd7 : bound_now;

  // SLOT WINDOW
  // In a granted slot the trials go live from the fifth word, once the last user word has
  // been sampled. The window closes restore words before the slot ends: four, or the DAC
  // settling of the largest VREF move made in the slot plus two. The pin bank registers
  // applying, so the data codes are back two words before the end, or settled by it. A
  // VREF between two trials lies within that move too. The window closes once a slot.
  logic       closed, window, open_now, engaged_window, window_q;
  logic [2:0] slot_bits;
  logic [6:0] restore_words;

  always_ff @(posedge clk)
    if (!rst_n || grant) slot_bits <= '0;
    else if (engaged_window && bound_bits > slot_bits) slot_bits <= bound_bits;

  always_ff @(posedge clk)
    if (!rst_n) restore_words <= 7'd2;
    else restore_words <= restore_table[slot_bits > bound_bits ? slot_bits : bound_bits];

  assign open_now = idle_left <= 7'd62 && idle_left > restore_words;
  always_ff @(posedge clk)
    if (!rst_n || grant) closed <= 1'b0;
    else if (engage && windowed && idle_left != 7'd0 && !open_now && idle_left <= 7'd62) closed <= 1'b1;
  assign window = !windowed || (open_now && !closed);
  assign engaged_window = engage && window;
  assign applying = {PINS{engaged_window}} & unit_pins;

  always_ff @(posedge clk)
    if (!rst_n) window_q <= 1'b0;
    else window_q <= engaged_window;

  assign test_on = engage && idle_left > 7'd1;

  // SETTLING
  // wait counts the words until the live codes of the point have settled. It is loaded a
  // cycle after the live codes change when they go live, and in the cycle before they
  // change a cycle after a trial is written or a point starts (a new pattern, or a
  // declared VREF step). The first live cycle never counts, as its wait is not loaded yet.
  logic       live, went_live, write_seen, step_point;
  logic [6:0] wait_words, need;

  always_ff @(posedge clk)
    if (!rst_n) begin
      live <= 1'b0;
      went_live <= 1'b0;
      write_seen <= 1'b0;
    end else begin
      live <= window_q;
      went_live <= window_q && !live;
      write_seen <= trial_write;
    end

  // The largest need is registered as went_live and write_seen are, a cycle after its cause.
  // The settling for going live is looked up a cycle before that from the bound, which is
  // itself a cycle old.
  logic [6:0] live_settle;

  always_ff @(posedge clk)
    if (!rst_n) live_settle <= 7'd3;
    else live_settle <= settle_three[bound_bits];

  // the three comparisons side by side
  always_ff @(posedge clk)
    if (!rst_n) need <= '0;
    else begin
      logic [6:0] on_live, on_write, on_start;
      on_live = window_q && !live ? live_settle : 7'd0;
      on_write = trial_write ? (trial_vref ? full_three : 7'd3) : 7'd0;
      on_start = start && !busy ? (step_in != 3'd0 ? settle_three[step_in] : jump_in || vref_in ? full_three : 7'd3)
                                : 7'd0;
      if (on_live >= on_write && on_live >= on_start) need <= on_live;
      else if (on_write >= on_start) need <= on_write;
      else need <= on_start;
    end

  // A live VREF move that no cause above declared (a unit handing the pins back to their
  // data codes) loads the wait itself once its size is known, a cycle after the move. No
  // word counts from the move until then.
  logic [6:0] on_move;
  assign on_move = vref_move != 3'd0 ? settle_three[vref_move] : 7'd0;

  always_ff @(posedge clk)
    if (!rst_n) wait_words <= '0;
    else begin
      logic [6:0] left;
      left = wait_words != 7'd0 ? wait_words - 7'd1 : 7'd0;
      if (need > left && need >= on_move) wait_words <= need;
      else if (on_move > left) wait_words <= on_move;
      else wait_words <= left;
    end

  // COUNTED WORDS
  // A word of rx_dec counts when the point's codes were live and settled over the four
  // words that its instants and the strobe path's flight reach, and for PRBS over the two
  // before as well, which the checker's history spans. The slicer clocks lag their UI by up
  // to 0.95 ns at ss with doubled wire loads, so the last instants of a word fall after the
  // codes of the word two on have taken effect.
  logic       codes_ok, count_now;
  logic [6:0] ok_history;                              // ok_history[k]: codes_ok k + 1 cycles ago

  assign codes_ok = busy && live && !went_live && wait_words == 7'd0 && !vref_moved && vref_move == 3'd0;

  always_ff @(posedge clk)
    if (!rst_n || (start && !busy)) ok_history <= '0;
    else ok_history <= {ok_history[5:0], codes_ok};

  // A VREF step alone changes neither the delay nor the pattern, so its words count once
  // the three words their instants reach were settled.
  always_ff @(posedge clk)
    if (!rst_n) step_point <= 1'b0;
    else if (start && !busy) step_point <= step_in != 3'd0;
    else if (write_seen) step_point <= 1'b0;

  assign count_now = busy && &ok_history[RETURN_WORDS - 1 -: 3] && (step_point || ok_history[RETURN_WORDS])
                     && (kind != PRBS || &ok_history[6:5]);

  // PER-PIN REDUCTIONS
  // Majority of slicer E's four decisions (two count as above), and the decision of the
  // pulse's sampled UI. Slicer E takes even stream slots; a pin samples UI 8 + L[0] of the
  // 16-UI frame (the odd pins' pulses sit eight UI later), which falls on slicer E.
  logic [8:0] maj_now, maj_o_now, hit_now, bit_now;

  always_comb
    for (int p = 0; p < PINS; p++) begin
      logic [7:0] word;
      logic [3:0] latency, slot;
      logic [2:0] ones, ones_o;
      word = dec[8 * p +: 8];
      latency = latencies[4 * p +: 4];
      slot = latency + {3'b000, latency[0]} + (p % 2 == 1 ? 4'd0 : 4'd8);
      ones = 3'(word[0]) + 3'(word[2]) + 3'(word[4]) + 3'(word[6]);
      ones_o = 3'(word[1]) + 3'(word[3]) + 3'(word[5]) + 3'(word[7]);
      maj_now[p] = ones >= 3'd2;
      maj_o_now[p] = ones_o >= 3'd2;
      hit_now[p] = rx_parity == slot[3];
      bit_now[p] = word[slot[2:0]];
    end

  assign use_word = count_now ? (kind == ALIGN ? 9'(1) << sel : pins) : 9'd0;

  logic       counted, word_parity;
  logic [8:0] seen_e, seen_o, seen_maj, seen_maj_o, seen_hit, seen_bit;
  logic [7:0] word_bits;

  always_ff @(posedge clk)
    if (!rst_n || abort) begin
      counted <= 1'b0;
      seen_e <= '0;
      seen_o <= '0;
      seen_maj <= '0;
      seen_maj_o <= '0;
      seen_hit <= '0;
      seen_bit <= '0;
      word_bits <= '0;
      word_parity <= 1'b0;
    end else begin
      counted <= count_now && !finish;
      seen_e <= err_e;
      seen_o <= err_o;
      seen_maj <= maj_now;
      seen_maj_o <= maj_o_now;
      seen_hit <= hit_now;
      seen_bit <= bit_now;
      word_bits <= dec[8 * sel +: 8];
      word_parity <= rx_parity;
    end

  // COUNTS
  logic [6:0] words;
  logic [8:0] error_e, error_o;
  logic [2:0] samples [PINS];
  logic [2:0] ones [PINS];
  logic [8:0] sampled;                                 // four samples taken after this word

  always_comb
    for (int p = 0; p < PINS; p++)
      sampled[p] = !pins[p] || samples[p] == 3'd4 || (samples[p] == 3'd3 && seen_hit[p]);

  // alignment on eight ones and eight zeros
  logic [7:0] previous;
  logic       previous_ok;
  logic [3:0] candidate;
  logic [1:0] agree;
  logic [7:0] transitions;
  logic       single, consistent, rising;
  logic [2:0] position;
  logic [3:0] rise_phase;

  assign transitions = word_bits ^ {word_bits[6:0], previous[7]};
  assign single = transitions != 8'd0 && (transitions & (transitions - 8'd1)) == 8'd0;
  always_comb begin
    position = 3'd0;
    for (int j = 0; j < 8; j++) if (transitions[j]) position = 3'(j);
  end
  assign rising = word_bits[position];
  assign consistent = previous_ok && word_bits == ~previous && single;
  assign rise_phase = {word_parity ^ !rising, position};

  // A long point spread over slots ends only after 32 words of its last slot, a PRBS7
  // period on each slicer, or with the last counted word of that slot when a large VREF
  // move leaves fewer, so that its last run of decisions holds as many patterns as a
  // slot can.
  logic [6:0] last_word;
  logic [5:0] slot_words;
  logic       slot_enough;
  assign last_word = length == 2'd0 ? 7'd15 : length == 2'd1 ? 7'd31 : 7'd63;
  assign slot_enough = !windowed || length != 2'd2 || slot_words >= 6'd31 || !count_now;

  always_ff @(posedge clk)
    if (!rst_n || (start && !busy) || (window_q && !live)) slot_words <= '0;
    else if (counted && slot_words != 6'h3f) slot_words <= slot_words + 6'd1;

  always_comb begin
    finish = 1'b0;
    if (counted)
      case (kind)
        MAJ: finish = 1'b1;
        MAJ_SLOT: finish = &sampled;
        PRBS: finish = words >= last_word && slot_enough;
        default: finish = words == 7'd15 || (consistent && rise_phase == candidate && agree == 2'd2);
      endcase
  end

  always_ff @(posedge clk)
    if (!rst_n || abort || (start && !busy)) begin
      words <= '0;
      error_e <= '0;
      error_o <= '0;
      previous <= '0;
      previous_ok <= 1'b0;
      candidate <= '0;
      agree <= '0;
      for (int p = 0; p < PINS; p++) begin
        samples[p] <= '0;
        ones[p] <= '0;
      end
    end else if (counted) begin
      if (words != 7'h7f) words <= words + 7'd1;
      error_e <= error_e | seen_e;
      error_o <= error_o | seen_o;
      for (int p = 0; p < PINS; p++)
        if (seen_hit[p] && samples[p] != 3'd4) begin
          samples[p] <= samples[p] + 3'd1;
          ones[p] <= ones[p] + 3'(seen_bit[p]);
        end
      previous <= word_bits;
      previous_ok <= 1'b1;
      if (!consistent) agree <= '0;
      else if (rise_phase == candidate && agree != 2'd0) agree <= agree + 2'd1;
      else begin
        candidate <= rise_phase;
        agree <= 2'd1;
      end
    end else previous_ok <= 1'b0;

  // RESULT
  always_ff @(posedge clk)
    if (!rst_n) begin
      done <= 1'b0;
      pass_e <= '0;
      pass_o <= '0;
      majority <= '0;
      majority_o <= '0;
      align_found <= 1'b0;
      align_latency <= '0;
    end else begin
      done <= finish && !abort;
      // each kind keeps its own result, so a majority taken after a PRBS point leaves its verdicts
      if (finish && kind == PRBS) begin
        pass_e <= ~(error_e | seen_e);
        pass_o <= ~(error_o | seen_o);
      end
      if (finish && !kind[1])
        for (int p = 0; p < PINS; p++) begin
          logic [2:0] total;
          total = ones[p] + 3'(seen_hit[p] && samples[p] != 3'd4 && seen_bit[p]);
          majority[p] <= kind == MAJ ? seen_maj[p] : total >= 3'd2;
        end
      if (finish && kind == MAJ) majority_o <= seen_maj_o;
      if (finish && kind == ALIGN) begin
        align_found <= consistent && rise_phase == candidate && agree == 2'd2;
        align_latency <= rise_phase;
      end
    end

  // PATTERN
  // The codes are registered and reach the line two words after they are made, so the
  // UI phase of what is generated now is that of the word after next, which has the
  // parity of the present rx_dec word. The odd pins' copy puts the pulse eight UI later,
  // so that neighbours never pulse together.
  logic [6:0]  lfsr;
  logic [14:0] lfsr_next;
  logic [7:0]  lfsr_word;
  logic [3:0]  pulse_phase;
  logic [23:0] even_next, odd_next;
  logic        unused_history;

  assign lfsr_next = extend(lfsr);
  assign lfsr_word = lfsr_next[14:7];
  assign unused_history = ^lfsr_next[6:0];
  assign pulse_phase = 4'd8 - arg;

  always_ff @(posedge clk)
    if (!rst_n) lfsr <= 7'h5b;
    else lfsr <= lfsr_next[14:8];

  always_comb
    for (int u = 0; u < 8; u++) begin
      logic [2:0] code, odd_code;
      case (pattern)
        RUN: code = arg[2:0];
        PULSE: code = {rx_parity, 3'(u)} == pulse_phase ? 3'd5 : 3'd3;
        SQUARE: code = rx_parity ? 3'd0 : 3'd7;
        ALT: code = u[0] ? 3'd0 : 3'd7;
        PRBS_REDUCED: code = lfsr_word[u] ? 3'd5 : 3'd2;
        default: code = lfsr_word[u] ? 3'd7 : 3'd0;
      endcase
      odd_code = pattern == PULSE ? ({!rx_parity, 3'(u)} == pulse_phase ? 3'd5 : 3'd3) : code;
      even_next[3 * u +: 3] = code;
      odd_next[3 * u +: 3] = odd_code;
    end

  always_ff @(posedge clk)
    if (!rst_n) begin
      codes_even <= '0;
      codes_odd <= '0;
    end else begin
      codes_even <= even_next;
      codes_odd <= odd_next;
    end

  assign direct = direct_pins;
  assign quiet = pattern[2] ? 9'd0 : ~pins;

endmodule
