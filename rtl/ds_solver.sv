// Direct search of one pin's RAM-DAC table, serially on one adder and one comparator.
module ds_solver (
  input  logic        clk, rst_n,
  input  logic        start,        // pulse; inputs held while busy
  input  logic        warm,         // 1: start from init_table only (tracking)
  input  logic [95:0] cursors,      // p[ph][k] at [8*(4*ph + k) +: 8], signed
  input  logic [95:0] levels,       // L[c] at [12*c +: 12], signed
  input  logic [23:0] init_table,   // T[e] at [3*e +: 3], e = 0..7
  input  logic [7:0]  floor_num,
  output logic        busy,
  output logic        done,         // pulse, table_out valid from then on until the next start
  output logic [23:0] table_out);   // best table so far while busy

  // A cursor times a level is at most 2^18 in size, a pattern's signal 2^20, an opening
  // 2^21 and the centre swing below 2^21, so every sum takes 23 bits.
  localparam int VALUE_BITS = 23;
  localparam int SWING_BITS = 6;

  localparam logic [23:0] TWO_LEVEL = {3'd7, 3'd7, 3'd7, 3'd7, 3'd0, 3'd0, 3'd0, 3'd0};
  localparam logic [1:0] CENTRE = 2'd1;

  // HELPERS

  // Every function takes what it reads as arguments, so that a continuous
  // assignment around it follows every input in every simulator.
  function automatic logic [7:0] cursor_of(input logic [95:0] bus, input logic [1:0] phase_in,
                                           input logic [1:0] tap_in);
    return bus[8 * {phase_in, tap_in} +: 8];
  endfunction

  function automatic logic [11:0] level_of(input logic [95:0] bus, input logic [2:0] code);
    return bus[12 * code +: 12];
  endfunction

  function automatic logic [2:0] entry_of(input logic [23:0] table_free, input logic [2:0] entry);
    return table_free[3 * entry +: 3];
  endfunction

  // Entries 8..15 mirror the free ones, T[15 - i] = 7 - T[i]
  function automatic logic [2:0] code_at(input logic [23:0] table_free, input logic [3:0] index);
    if (index[3]) return ~entry_of(table_free, ~index[2:0]);
    return entry_of(table_free, index[2:0]);
  endfunction

  // Swing of an entry, |2 T[e] - 7|
  function automatic logic [2:0] swing_part(input logic [2:0] code);
    return code[2] ? {code[1:0], 1'b1} : {~code[1:0], 1'b1};
  endfunction

  // Swing of four entries
  function automatic logic [SWING_BITS-2:0] swing_of(input logic [11:0] entries);
    logic [SWING_BITS-2:0] sum;
    sum = '0;
    for (int entry = 0; entry < 4; entry++)
      sum = sum + (SWING_BITS-1)'(swing_part(entries[3 * entry +: 3]));
    return sum;
  endfunction

  // De-emphasis start table: repeated bits moved step codes toward mid-level; step 0 is two-level
  function automatic logic [23:0] start_table(input logic [2:0] step_in);
    return {~step_in, ~step_in, 3'd7, 3'd7, 3'd0, 3'd0, step_in, step_in};
  endfunction

  // A table with the entries of mask_a set to one code and those of mask_b to another
  function automatic logic [23:0] moved_table(input logic [23:0] table_free, input logic [7:0] mask_a,
                                              input logic [7:0] mask_b, input logic [2:0] new_a,
                                              input logic [2:0] new_b);
    logic [23:0] result;
    for (int entry = 0; entry < 8; entry++)
      result[3 * entry +: 3] = mask_a[entry] ? new_a : mask_b[entry] ? new_b : table_free[3 * entry +: 3];
    return result;
  endfunction

  // Radix-4 Booth digit d of a cursor: bits 2d+1, 2d and 2d-1
  function automatic logic [2:0] booth_bits(input logic [7:0] cursor, input logic [1:0] digit_in);
    logic [8:0] padded;
    padded = {cursor, 1'b0};
    return padded[2 * digit_in +: 3];
  endfunction

  // Booth digits of a cursor that are not zero
  function automatic logic [3:0] live_digits(input logic [7:0] cursor);
    logic [3:0] mask;
    logic [2:0] bits;
    for (int d = 0; d < 4; d++) begin
      bits = booth_bits(cursor, 2'(d));
      mask[d] = bits != 3'b000 && bits != 3'b111;
    end
    return mask;
  endfunction

  // Cursors that are not zero
  function automatic logic [11:0] live_cursors(input logic [95:0] bus);
    logic [11:0] mask;
    for (int c = 0; c < 12; c++) mask[c] = bus[8 * c +: 8] != '0;
    return mask;
  endfunction

  function automatic logic [1:0] lowest(input logic [3:0] mask);
    logic [1:0] index;
    index = '0;
    for (int b = 3; b >= 0; b--)
      if (mask[b]) index = 2'(b);
    return index;
  endfunction

  // Phase of each slot: the binding phase first
  function automatic logic [1:0] phase_of(input logic [1:0] binding, input logic [1:0] slot_in);
    case (binding)
      2'd0:    return slot_in;
      2'd2:    return 2'd2 - slot_in;
      default: return (slot_in == 2'd0) ? 2'd1 : (slot_in == 2'd1) ? 2'd0 : 2'd2;
    endcase
  endfunction

  // Level order, L[a] <= L[b], from the bits of the 28 pairs a < b in the order
  // (0,1) (0,2) .. (0,7) (1,2) .. (6,7), the first pair in the top bit. A pair of
  // equal levels may answer either way: both give the same product.
  function automatic logic level_le(input logic [27:0] order, input logic [2:0] a, input logic [2:0] b);
    logic [63:0] matrix;
    int          pair;
    pair = 27;
    matrix = '1;
    for (int low = 0; low < 8; low++)
      for (int high = low + 1; high < 8; high++) begin
        matrix[8 * low + high] = order[pair];
        matrix[8 * high + low] = !order[pair];
        pair--;
      end
    return matrix[{a, b}];
  endfunction

  // SEARCH STATE

  localparam logic [3:0] C_IDLE = 4'd0, C_SETUP = 4'd1, C_BASE = 4'd2, C_EVAL = 4'd3, C_EVAL_END = 4'd4,
                         C_GROUP = 4'd5, C_PICK = 4'd6, C_TRIAL = 4'd7, C_WIN = 4'd8, C_GROUP_END = 4'd9,
                         C_START_END = 4'd10, C_BEST = 4'd11, C_NEXT_START = 4'd12, C_FINISH = 4'd13,
                         C_LAUNCH = 4'd14;
  localparam logic [1:0] S_BASE = 2'd0, S_START = 2'd1, S_TRIALS = 2'd2, S_BEST = 2'd3;

  logic [3:0]  state;
  logic [1:0]  stage;
  logic        warm_q;                                // warm, held for the solve
  logic [1:0]  start_index;
  logic [1:0]  sweep;
  logic        changed, group_won;
  logic        pair_group;
  logic [2:0]  group_a, group_b, code_a, code_b;      // moved entries and their codes in the origin
  logic [2:0]  trial;                                 // code of entry a, or the pair's directions
  logic [23:0] origin;                                // table at the sweep's start, every trial moves it
  logic        best_valid;

  // The threshold's table is the origin with the last winning trial of the sweep applied
  logic        current_moved, current_pair;
  logic [2:0]  current_a, current_b, current_new_a, current_new_b;

  // Threshold: the current table's key. It is strict until a trial of the group
  // beats it, then the group's later trials need only reach it.
  logic                          threshold_valid, threshold_strict;
  logic signed [VALUE_BITS-1:0]  threshold_outer, threshold_centre;
  logic [SWING_BITS-1:0]         threshold_swing;
  logic [1:0]                    threshold_binding;

  logic signed [VALUE_BITS-1:0]  base, floor_value;
  logic [27:0] level_order;
  logic        tied;                                  // trial's outer key known to equal the threshold's

  // Engine control from the search
  logic        engine_start, engine_prune, engine_centre_only;
  logic [1:0]  engine_binding;
  logic        engine_done, reject, reject_q, setup_done;

  // TABLE BEING SCORED
  // The origin, with the trial's entries set while trials run, or the current table's at
  // the end of a sweep.
  logic [2:0]  trial_new_a, trial_new_b;
  logic        apply_moved, apply_pair;
  logic [2:0]  apply_a, apply_b, apply_new_a, apply_new_b;
  logic [23:0] scored_table;

  // A code one step up or down, written out so that synthesis builds no adder for it
  function automatic logic [2:0] step_code(input logic [2:0] code, input logic up);
    return up ? {code[2] ^ (code[1] & code[0]), code[1] ^ code[0], ~code[0]}
              : {code[2] ^ (~code[1] & ~code[0]), code[1] ^ ~code[0], ~code[0]};
  endfunction

  assign trial_new_a = pair_group ? step_code(code_a, trial[1]) : trial;
  assign trial_new_b = step_code(code_b, trial[0]);

  always_comb begin
    if (state == C_GROUP_END) begin
      apply_moved = current_moved;
      apply_pair = current_pair;
      apply_a = current_a;
      apply_b = current_b;
      apply_new_a = current_new_a;
      apply_new_b = current_new_b;
    end else begin
      apply_moved = stage == S_TRIALS;
      apply_pair = pair_group;
      apply_a = group_a;
      apply_b = group_b;
      apply_new_a = trial_new_a;
      apply_new_b = trial_new_b;
    end
  end

  assign scored_table = moved_table(origin, apply_moved ? 8'd1 << apply_a : 8'd0,
                                    (apply_moved && apply_pair) ? 8'd1 << apply_b : 8'd0, apply_new_a, apply_new_b);

  // Registered from the table in halves, then against the threshold, before the first
  // check of a table
  logic [SWING_BITS-2:0] swing_low, swing_high;
  logic [SWING_BITS-1:0] trial_swing;
  logic                  swing_wins;

  assign trial_swing = SWING_BITS'(swing_low) + SWING_BITS'(swing_high);

  always_ff @(posedge clk) begin
    swing_low <= swing_of(scored_table[11:0]);
    swing_high <= swing_of(scored_table[23:12]);
    swing_wins <= threshold_strict ? trial_swing < threshold_swing : trial_swing <= threshold_swing;
  end

  // ENGINE
  // The sequencer issues one operation a cycle: a Booth digit of a cursor times a code
  // level into the accumulator, the bound of a phase, or a phase end. Stage I looks the
  // code up, stage O forms the operand, stage A adds and stage C compares. Zero digits
  // and zero cursors are skipped.
  //
  // For b[n] = 1 the minimum over 64 patterns splits by b[n-1], b[n-2] into four cells,
  // E(x1) = A + T0 over b[n+1] and F(w) = D + T1 over b[n-3]. A phase scores the cells of
  // side one and the mirror side in turn: E1 and E2 for the two x1, the lower kept in R,
  // then V1 = R + F(0) and V2 = R + F(1) against the side's low. The mirror side scores
  // -p L[7 - v]. After each cell from the mirror side's first on, the bound, the two
  // lows' sum, is checked.

  // The adder's first operand, one-hot: zero when none is set
  localparam logic [3:0] X_ZERO = 4'd0, X_ACC = 4'd1, X_R = 4'd2, X_LOW = 4'd4, X_HALF = 4'd8;
  localparam logic [3:0] A_NONE = 4'd0, A_ORDER = 4'd1, A_TOTAL = 4'd2, A_FLOOR = 4'd3,
                         A_LOW_SET = 4'd4, A_R_SET = 4'd5, A_R_MIN = 4'd6, A_LOW_MIN = 4'd7,
                         A_CHECK = 4'd8, A_PHASE = 4'd9;
  // What stage C compares with, one-hot
  localparam int Q_R = 0, Q_LOW_ONE = 1, Q_LOW_MIRROR = 2, Q_OUTER = 3, Q_CENTRE = 4, Q_BASE = 5,
                 Q_DONE = 6;
  localparam logic [1:0] K_E1 = 2'd0, K_E2 = 2'd1, K_V1 = 2'd2, K_V2 = 2'd3;
  localparam logic [2:0] U_ORDER = 3'd0, U_TOTAL = 3'd1, U_WAIT = 3'd2, U_FLOOR = 3'd3, U_DONE = 3'd4;

  // Setup program: level order, centre swing, floor
  logic        setup_run;
  logic [2:0]  setup_step;
  logic [2:0]  order_a, order_b;                      // level pair, L[b] - L[a]
  logic        order_second, total_second;
  logic [2:0]  floor_bit;

  // Table program
  logic        run;                                   // issuing
  logic        prune;
  logic [1:0]  order_binding;
  logic [1:0]  slot, phase, next_phase;
  logic        centre_only;                           // the centre phase alone
  logic        last_slot;
  logic        side;
  logic [1:0]  cell_index, kind;
  logic        r_wait;                                // R is written by the sum just ended
  logic        bound_request, bound_wait, bound_final;
  logic [1:0]  bound_phase;
  logic        phase_request, phase_last;

  // Sums: a cursor's digits, one a cycle, then the next cursor of the sum that is not zero.
  // The digits of the next cursor are looked up a cycle ahead.
  logic        fresh;                                 // next operation starts a sum
  logic        sum_empty;                             // the sum has no cursor that is not zero
  logic [1:0]  tap;
  logic [3:0]  digits_left;
  logic [7:0]  tap_cursor;                            // cursor of the product
  logic [11:0] cursor_live;

  always_ff @(posedge clk) cursor_live <= live_cursors(cursors);

  logic [3:0]  tap_set, live, later, left;
  logic [1:0]  next_tap, digit;
  logic        product_done, last, alternative;

  // E sums take taps -1 and 0, F sums taps 1 and 2; E2 and V2 the second x1 or w
  assign tap_set = setup_run ? 4'b1111 : kind[1] ? 4'b1100 : 4'b0011;
  assign alternative = kind[0];
  assign live = cursor_live[4 * phase +: 4] & tap_set;
  assign digit = lowest(digits_left);
  assign left = digits_left & ~(4'd1 << digit);
  assign later = live & ~4'((5'd2 << tap) - 5'd1);
  assign next_tap = lowest(later);
  assign product_done = left == '0;
  assign last = sum_empty || (product_done && later == '0);

  // The sum after this one: its phase, cursors and first cursor
  logic       phase_end, sum_next;
  logic [1:0] sum_phase, first_tap, lookup_phase, lookup_tap;
  logic [3:0] sum_taps;
  logic [7:0] lookup_cursor;

  assign phase_end = !setup_run && kind == K_V2 && cell_index == 2'd3 && side;
  always_comb begin
    sum_phase = phase;
    if (engine_start) sum_phase = phase_of(engine_binding, 2'd0);
    else if (setup_run && setup_step == U_ORDER) sum_phase = CENTRE;
    else if (phase_end) sum_phase = next_phase;
    // after E1 comes E2, after V2 the next cell's E1; after E2 and V1 an F sum
    sum_taps = cursor_live[4 * sum_phase +: 4]
             & ((engine_start || setup_run || kind == K_E1 || kind == K_V2) ? (setup_run ? 4'b1111 : 4'b0011) : 4'b1100);
    first_tap = lowest(sum_taps);
    sum_next = last || engine_start || (setup_run && setup_step == U_ORDER);
    lookup_phase = sum_next ? sum_phase : phase;
    lookup_tap = sum_next ? first_tap : next_tap;
  end

  assign lookup_cursor = cursor_of(cursors, lookup_phase, lookup_tap);

  // Code of the operation: the table entry at the tap, on the mirror side 7 minus it.
  // Taps -1 and 2 see two patterns that differ in b[n+2] or b[n-4]; of those only the
  // lower product can be the minimum, so stage O picks the code by the level order.
  logic [3:0] index_one, index_two;
  logic [2:0] code_one, code_two, booth;
  logic       want_low, booth_one, booth_two, booth_negative, f_sum;

  // Table indices at a tap of the pattern in a cell (b[n-1], b[n-2]) with x1 or w
  function automatic logic [7:0] tap_indices(input logic [1:0] tap_in, input logic [1:0] cell_in,
                                             input logic other);
    case (tap_in)
      2'd0:    return {1'b0, other, 1'b1, cell_in[1], 1'b1, other, 1'b1, cell_in[1]};
      2'd1:    return {2{other, 1'b1, cell_in}};
      2'd2:    return {2{1'b1, cell_in, other}};
      default: return {cell_in, other, 1'b0, cell_in, other, 1'b1};
    endcase
  endfunction

  assign {index_one, index_two} = tap_indices(tap, cell_index, alternative);

  assign want_low = ~tap_cursor[7] ^ side;
  assign code_one = code_at(scored_table, index_one) ^ {3{side}};
  assign code_two = code_at(scored_table, index_two) ^ {3{side}};
  assign booth = booth_bits(tap_cursor, digit);
  assign booth_one = !sum_empty && (booth[1] ^ booth[0]);
  assign booth_two = !sum_empty && (booth == 3'b011 || booth == 3'b100);
  assign booth_negative = !sum_empty && (booth[2] ^ side);
  assign f_sum = kind[1];                               // V1 or V2, which start from R

  // Stall the stream for a bound or phase end, V1 for R, and the end of E1 for the bound in R
  logic bound_issue, phase_issue, booth_issue;

  assign bound_issue = bound_request && !bound_wait;
  assign phase_issue = !bound_issue && phase_request;
  assign booth_issue = run && !bound_issue && !phase_issue && !(r_wait && fresh && kind == K_V1)
                    && !(kind == K_E1 && last && (bound_request || phase_request));

  // OPERATION

  logic       issue_valid, issue_ylow, issue_bound, issue_side, issue_last;
  logic       issue_one, issue_two, issue_negative, issue_want_low;
  logic [3:0] issue_x, issue_act;
  logic [2:0] issue_code_one, issue_code_two;
  logic [1:0] issue_digit, issue_phase;

  always_comb begin
    issue_valid = 1'b0;
    issue_x = X_ACC;
    issue_ylow = 1'b0;
    issue_bound = 1'b0;
    issue_act = A_NONE;
    issue_phase = phase;
    issue_side = side;
    issue_last = 1'b0;
    issue_code_one = code_one;
    issue_code_two = code_two;
    issue_want_low = want_low;
    issue_digit = digit;
    issue_one = booth_one;
    issue_two = booth_two;
    issue_negative = booth_negative;
    if (setup_run) begin
      case (setup_step)
        U_ORDER: begin
          issue_valid = 1'b1;
          issue_x = order_second ? X_ACC : X_ZERO;
          issue_act = order_second ? A_ORDER : A_NONE;
          issue_code_one = order_second ? order_a : order_b;
          issue_code_two = issue_code_one;
          issue_want_low = 1'b1;
          issue_digit = '0;
          issue_one = 1'b1;
          issue_two = 1'b0;
          issue_negative = order_second;
        end
        // p L[7] on side one, -p L[0] on the mirror side
        U_TOTAL: begin
          issue_valid = 1'b1;
          issue_x = (fresh && !total_second) ? X_ZERO : X_ACC;
          issue_act = (total_second && last) ? A_TOTAL : A_NONE;
          issue_code_one = {3{~side}};
          issue_code_two = issue_code_one;
          issue_want_low = 1'b1;
        end
        // (floor_num * total) >>> 8 a bit a step from the bottom, the total in low_mirror
        U_FLOOR: begin
          issue_valid = 1'b1;
          issue_x = (floor_bit == 3'd0) ? X_ZERO : X_HALF;
          issue_ylow = floor_num[floor_bit];
          issue_one = 1'b0;
          issue_two = 1'b0;
          issue_negative = 1'b0;
          issue_act = (floor_bit == 3'd7) ? A_FLOOR : A_NONE;
        end
        default: ;
      endcase
    end else if (bound_issue) begin
      issue_valid = 1'b1;
      issue_x = X_LOW;
      issue_ylow = 1'b1;
      issue_bound = 1'b1;
      issue_act = A_CHECK;
      issue_phase = bound_phase;
      issue_one = 1'b0;
      issue_two = 1'b0;
      issue_negative = 1'b0;
    end else if (phase_issue) begin
      issue_valid = 1'b1;
      issue_act = A_PHASE;
      issue_phase = bound_phase;
      issue_last = phase_last;
      issue_one = 1'b0;
      issue_two = 1'b0;
      issue_negative = 1'b0;
    end else if (booth_issue) begin
      issue_valid = 1'b1;
      if (fresh) issue_x = f_sum ? X_R : X_ZERO;
      if (last) issue_act = kind == K_E1 ? A_R_SET : kind == K_E2 ? A_R_MIN
                          : (kind == K_V1 && cell_index == 2'd0) ? A_LOW_SET : A_LOW_MIN;
    end
  end

  // SEQUENCER

  logic sum_issue;

  assign next_phase = phase_of(order_binding, slot + 2'd1);
  assign last_slot = centre_only || slot == 2'd2;
  assign sum_issue = booth_issue || (setup_run && setup_step == U_TOTAL);

  always_ff @(posedge clk) begin
    r_wait <= booth_issue && kind == K_E2 && last;
    if (bound_wait) bound_wait <= 1'b0;
    if (bound_issue) begin
      bound_request <= 1'b0;
      if (bound_final) begin
        phase_request <= 1'b1;
        phase_last <= last_slot && !run;
      end
    end
    if (phase_issue) phase_request <= 1'b0;

    // next digit, next cursor, or the first cursor of the next sum
    if (sum_issue) begin
      fresh <= last;
      if (last) begin
        tap <= first_tap;
        sum_empty <= sum_taps == '0;
        tap_cursor <= lookup_cursor;
        digits_left <= live_digits(lookup_cursor);
      end else if (product_done) begin
        tap <= next_tap;
        tap_cursor <= lookup_cursor;
        digits_left <= live_digits(lookup_cursor);
      end else begin
        digits_left <= left;
      end
    end

    if (setup_run) begin
      case (setup_step)
        U_ORDER: begin
          order_second <= !order_second;
          if (order_second) begin
            if (order_b != 3'd7) begin
              order_b <= order_b + 3'd1;
            end else if (order_a != 3'd6) begin
              order_a <= order_a + 3'd1;
              order_b <= order_a + 3'd2;
            end else begin
              setup_step <= U_TOTAL;
              fresh <= 1'b1;
              tap <= first_tap;
              sum_empty <= sum_taps == '0;
              tap_cursor <= lookup_cursor;
              digits_left <= live_digits(lookup_cursor);
              side <= 1'b0;
              total_second <= 1'b0;
            end
          end
        end
        U_TOTAL: if (last) begin
          side <= 1'b1;
          total_second <= 1'b1;
          if (total_second) begin
            setup_step <= U_WAIT;
            floor_bit <= '0;
          end
        end
        // the total reaches low_mirror at stage C
        U_WAIT: begin
          floor_bit <= floor_bit + 3'd1;
          if (floor_bit == 3'd1) begin
            setup_step <= U_FLOOR;
            floor_bit <= '0;
          end
        end
        U_FLOOR: begin
          floor_bit <= floor_bit + 3'd1;
          if (floor_bit == 3'd7) setup_step <= U_DONE;
        end
        default: ;
      endcase
    end else if (booth_issue && last) begin
      kind <= kind + 2'd1;
      if (kind == K_V2) begin
        // a bound once both sides have a low
        if (side || cell_index != 2'd0) begin
          bound_request <= 1'b1;
          bound_wait <= 1'b1;
          bound_phase <= phase;
          bound_final <= phase_end;
        end
        side <= !side;
        if (side) begin
          cell_index <= cell_index + 2'd1;
          if (cell_index == 2'd3) begin
            if (!last_slot) begin
              slot <= slot + 2'd1;
              phase <= next_phase;
            end else begin
              run <= 1'b0;
            end
          end
        end
      end
    end

    if (engine_start) begin
      setup_run <= 1'b0;
      run <= 1'b1;
      prune <= engine_prune;
      order_binding <= engine_binding;
      slot <= '0;
      centre_only <= engine_centre_only;
      phase <= sum_phase;
      fresh <= 1'b1;
      tap <= first_tap;
      sum_empty <= sum_taps == '0;
      tap_cursor <= lookup_cursor;
      digits_left <= live_digits(lookup_cursor);
      side <= 1'b0;
      cell_index <= '0;
      kind <= K_E1;
      bound_request <= 1'b0;
      bound_wait <= 1'b0;
      phase_request <= 1'b0;
    end else if (reject) begin
      run <= 1'b0;
      bound_request <= 1'b0;
      phase_request <= 1'b0;
    end
    if (state == C_IDLE) begin
      setup_run <= start;
      setup_step <= U_ORDER;
      order_a <= 3'd0;
      order_b <= 3'd1;
      order_second <= 1'b0;
      phase <= CENTRE;
      run <= 1'b0;
      bound_request <= 1'b0;
      phase_request <= 1'b0;
    end
    if (!rst_n) begin
      run <= 1'b0;
      setup_run <= 1'b0;
      bound_request <= 1'b0;
      phase_request <= 1'b0;
    end
  end

  // STAGE I: CODE

  logic       i_valid, i_ylow, i_bound, i_side, i_last, i_one, i_two, i_negative, i_want_low;
  logic [3:0] i_x, i_act;
  logic [2:0] i_code_one, i_code_two;
  logic [1:0] i_digit, i_phase;

  always_ff @(posedge clk) begin
    i_x <= issue_x;
    i_ylow <= issue_ylow;
    i_bound <= issue_bound;
    i_act <= issue_act;
    i_phase <= issue_phase;
    i_side <= issue_side;
    i_last <= issue_last;
    i_code_one <= issue_code_one;
    i_code_two <= issue_code_two;
    i_want_low <= issue_want_low;
    i_digit <= issue_digit;
    i_one <= issue_one;
    i_two <= issue_two;
    i_negative <= issue_negative;
    if (!rst_n || reject) i_valid <= 1'b0;
    else i_valid <= issue_valid;
  end

  // STAGE O: OPERAND

  logic                  o_valid, o_ylow, o_bound, o_cin, o_side, o_last;
  logic [3:0]            o_x, o_act;
  logic [1:0]            o_phase;
  logic [VALUE_BITS-1:0] o_operand, operand_shifted;
  logic [11:0]           operand_level;
  (* keep *) logic [2:0] operand_code;
  logic [12:0]           operand_multiple;

  // Of the two codes of tap -1 or 2, the one whose product is lower. The code is kept,
  // so that synthesis does not fold the level order into the level mux.
  assign operand_code = (level_le(level_order, i_code_one, i_code_two) == i_want_low) ? i_code_one : i_code_two;
  assign operand_level = level_of(levels, operand_code);
  assign operand_multiple = i_two ? {operand_level, 1'b0} : i_one ? {operand_level[11], operand_level} : 13'd0;
  assign operand_shifted = VALUE_BITS'($signed(operand_multiple)) << {i_digit, 1'b0};

  always_ff @(posedge clk) begin
    o_operand <= i_negative ? ~operand_shifted : operand_shifted;
    o_cin <= i_negative;
    o_x <= i_x;
    o_ylow <= i_ylow;
    o_bound <= i_bound;
    o_act <= i_act;
    o_phase <= i_phase;
    o_side <= i_side;
    o_last <= i_last;
    if (!rst_n || reject) o_valid <= 1'b0;
    else o_valid <= i_valid;
  end

  // STAGE A: ADD
  // acc accumulates the digits of a sum. A bound's sum leaves it alone and goes to R,
  // which no cell holds then: the first sum of a cell ends only after the bound is compared.

  logic                         a_valid, a_side, a_last, a_use_acc;
  logic [3:0]                   a_act;
  logic [1:0]                   a_phase;
  logic [6:0]                   a_q;

  logic signed [VALUE_BITS-1:0] acc, acc_half;
  logic signed [VALUE_BITS-1:0] hold_r, low_one, low_mirror;
  logic signed [VALUE_BITS-1:0] add_x, add_y, add_sum;

  assign acc_half = acc >>> 1;

  // Sklansky carries over the carry in and the bits below the top one: position i holds
  // the span of bits i-1 down to the carry in. The propagate of every node whose span
  // stops short of the carry in, and the generate of every node, are kept: the kit's
  // synthesis would otherwise rebuild the tree as a chain of full adders.
  localparam int POSITIONS = VALUE_BITS, CARRY_NODES = 48, PROPAGATE_NODES = 26, ROUNDS = 5;

  // Round r takes in, at each position whose bit r-1 is set, the span that ends just
  // below its block of 2^(r-1)
  function automatic logic carry_node(input int round, input int i);
    return ((i >> (round - 1)) & 1) != 0;
  endfunction

  function automatic int partner_of(input int round, input int i);
    return ((i >> (round - 1)) << (round - 1)) - 1;
  endfunction

  function automatic logic [PROPAGATE_NODES-1:0] propagate_nodes(input logic [POSITIONS-1:0] p_in);
    logic [POSITIONS-1:0]       p;
    logic [PROPAGATE_NODES-1:0] node_p;
    int                         count_p, span_low [POSITIONS];
    p = p_in;
    node_p = '0;
    count_p = 0;
    for (int i = 0; i < POSITIONS; i++) span_low[i] = i;
    for (int round = 1; round <= ROUNDS; round++)
      for (int i = 0; i < POSITIONS; i++)
        if (carry_node(round, i)) begin
          span_low[i] = span_low[partner_of(round, i)];
          if (span_low[i] != 0) begin
            node_p[count_p] = p[i] & p[partner_of(round, i)];
            p[i] = node_p[count_p];
            count_p++;
          end
        end
    return node_p;
  endfunction

  function automatic logic [CARRY_NODES-1:0] generate_nodes(input logic [POSITIONS-1:0] g_in,
                                                            input logic [POSITIONS-1:0] p_in,
                                                            input logic [PROPAGATE_NODES-1:0] node_p);
    logic [POSITIONS-1:0]   g, p;
    logic [CARRY_NODES-1:0] node_g;
    int                     count_g, count_p, span_low [POSITIONS];
    g = g_in;
    p = p_in;
    node_g = '0;
    count_g = 0;
    count_p = 0;
    for (int i = 0; i < POSITIONS; i++) span_low[i] = i;
    for (int round = 1; round <= ROUNDS; round++)
      for (int i = 0; i < POSITIONS; i++)
        if (carry_node(round, i)) begin
          node_g[count_g] = g[i] | (p[i] & g[partner_of(round, i)]);
          g[i] = node_g[count_g];
          count_g++;
          span_low[i] = span_low[partner_of(round, i)];
          if (span_low[i] != 0) begin
            p[i] = node_p[count_p];
            count_p++;
          end
        end
    return node_g;
  endfunction

  // Carry into each bit: the last node of its position, the carry in for bit 0
  function automatic logic [POSITIONS-1:0] carries_of(input logic carry_in, input logic [CARRY_NODES-1:0] node_g);
    logic [POSITIONS-1:0] g;
    int                   count_g;
    g = '0;
    g[0] = carry_in;
    count_g = 0;
    for (int round = 1; round <= ROUNDS; round++)
      for (int i = 0; i < POSITIONS; i++)
        if (carry_node(round, i)) begin
          g[i] = node_g[count_g];
          count_g++;
        end
    return g;
  endfunction

  logic [POSITIONS-1:0] leaf_g, leaf_p;
  (* keep *) logic [CARRY_NODES-1:0] carry_g;
  (* keep *) logic [PROPAGATE_NODES-1:0] carry_p;

  assign add_x = ({VALUE_BITS{o_x[0]}} & acc) | ({VALUE_BITS{o_x[1]}} & hold_r) | ({VALUE_BITS{o_x[2]}} & low_one)
               | ({VALUE_BITS{o_x[3]}} & acc_half);
  assign add_y = o_ylow ? low_mirror : o_operand;
  assign leaf_g = {add_x[VALUE_BITS-2:0] & add_y[VALUE_BITS-2:0], o_cin};
  assign leaf_p = {add_x[VALUE_BITS-2:0] ^ add_y[VALUE_BITS-2:0], 1'b0};
  assign carry_p = propagate_nodes(leaf_p);
  assign carry_g = generate_nodes(leaf_g, leaf_p, carry_p);
  assign add_sum = add_x ^ add_y ^ carries_of(o_cin, carry_g);

  // What stage C compares with: R or a low for a sum, the key a bound must reach, the
  // outer key so far or the centre to beat for a phase's opening
  logic [6:0] q_select;

  always_comb begin
    q_select = '0;
    case (o_act)
      A_R_MIN:   q_select[Q_R] = 1'b1;
      A_LOW_MIN: q_select[o_side ? Q_LOW_MIRROR : Q_LOW_ONE] = 1'b1;
      A_CHECK:   q_select[(threshold_valid && o_phase != CENTRE) ? Q_OUTER
                          : (threshold_valid && tied) ? Q_CENTRE : Q_BASE] = 1'b1;
      default:   q_select[(o_phase != CENTRE) ? Q_DONE : prune ? Q_CENTRE : Q_BASE] = 1'b1;
    endcase
  end

  always_ff @(posedge clk) begin
    if (o_valid && !o_bound && o_act != A_PHASE) acc <= add_sum;
    a_use_acc <= o_act == A_R_MIN || o_act == A_LOW_MIN;
    a_act <= o_act;
    a_phase <= o_phase;
    a_side <= o_side;
    a_last <= o_last;
    a_q <= q_select;
    if (!rst_n || reject) a_valid <= 1'b0;
    else a_valid <= o_valid;
  end

  // STAGE C: COMPARE

  logic signed [VALUE_BITS-1:0] outer_done, centre_done;
  logic [1:0]                   trial_binding;
  logic                         centre_known, centre_greater, centre_equal;
  logic                         feasible;
  logic [VALUE_BITS-1:0]        compare_b;
  logic                         compare_low, compare_equal;
  logic                         outer_phase, check_on, centre_wins, need_above, need_all;

  assign outer_phase = a_phase != CENTRE;
  assign centre_wins = centre_greater || (centre_equal && swing_wins);

  // The least bound that can still win: an outer phase must reach the threshold's outer
  // key, and pass it unless the known centre wins the tie; the centre must reach the
  // two-level centre, or the threshold's centre when the outer keys tie.
  always_comb begin
    need_above = 1'b0;
    need_all = 1'b0;
    check_on = prune && (threshold_valid || !outer_phase);
    if (threshold_valid && outer_phase) begin
      need_above = centre_known && !centre_wins;
      need_all = tied && centre_known && !centre_wins;
    end else if (threshold_valid && tied) begin
      need_above = !swing_wins;
    end
  end

  assign compare_b = ({VALUE_BITS{a_q[Q_R]}} & hold_r) | ({VALUE_BITS{a_q[Q_LOW_ONE]}} & low_one)
                   | ({VALUE_BITS{a_q[Q_LOW_MIRROR]}} & low_mirror) | ({VALUE_BITS{a_q[Q_OUTER]}} & threshold_outer)
                   | ({VALUE_BITS{a_q[Q_CENTRE]}} & threshold_centre) | ({VALUE_BITS{a_q[Q_BASE]}} & base)
                   | ({VALUE_BITS{a_q[Q_DONE]}} & outer_done);

  // Signed compare of a sum with R or a low, or of a bound in R with a key, as a tree,
  // high half over low half; each node's less and equal are kept, for the reason the
  // adder's carries are.
  // Nodes of the tree, less above equal, the root last
  function automatic logic [2*VALUE_BITS-3:0] compare_nodes(input logic [VALUE_BITS-1:0] a,
                                                            input logic [VALUE_BITS-1:0] b);
    logic [VALUE_BITS-1:0] low_bits, equal_bits;
    logic [VALUE_BITS-2:0] node_low, node_equal;
    int                    node, count;
    for (int i = 0; i < VALUE_BITS; i++) begin
      low_bits[i] = (i == VALUE_BITS - 1) ? (a[i] & ~b[i]) : (~a[i] & b[i]);
      equal_bits[i] = a[i] ~^ b[i];
    end
    node_low = '0;
    node_equal = '0;
    node = 0;
    count = VALUE_BITS;
    for (int level = 0; level < 5; level++) begin
      for (int k = 0; k < VALUE_BITS / 2; k++)
        if (k < count / 2) begin
          node_low[node] = low_bits[2 * k + 1] | (equal_bits[2 * k + 1] & low_bits[2 * k]);
          node_equal[node] = equal_bits[2 * k + 1] & equal_bits[2 * k];
          low_bits[k] = node_low[node];
          equal_bits[k] = node_equal[node];
          node++;
        end
      if (count % 2 == 1) begin
        low_bits[count / 2] = low_bits[count - 1];
        equal_bits[count / 2] = equal_bits[count - 1];
      end
      count = (count + 1) / 2;
    end
    return {node_low, node_equal};
  endfunction

  (* keep *) logic [VALUE_BITS-2:0] span_low, span_equal;

  assign {span_low, span_equal} = compare_nodes(a_use_acc ? acc : hold_r, compare_b);
  assign compare_low = span_low[VALUE_BITS-2];
  assign compare_equal = span_equal[VALUE_BITS-2];

  assign reject = a_valid && a_act == A_CHECK && check_on
               && (need_all || compare_low || (compare_equal && need_above));
  assign engine_done = a_valid && a_act == A_PHASE && a_last;
  assign setup_done = a_valid && a_act == A_FLOOR;

  // A bound from stage A and a sum ending at stage C never meet in one cycle, so the
  // adder's sum takes the last mux before R.
  always_ff @(posedge clk)
    if (o_valid && o_bound) hold_r <= add_sum;
    else if (a_valid && (a_act == A_R_SET || (a_act == A_R_MIN && compare_low))) hold_r <= acc;

  always_ff @(posedge clk) begin
    if (!rst_n) reject_q <= 1'b0;
    else reject_q <= reject;
    if (a_valid) begin
      case (a_act)
        A_ORDER: level_order <= {level_order[26:0], ~acc[VALUE_BITS-1]};
        A_TOTAL: low_mirror <= acc;
        A_FLOOR: floor_value <= acc_half;
        A_LOW_SET: begin
          if (a_side) low_mirror <= acc;
          else low_one <= acc;
        end
        A_LOW_MIN: if (compare_low) begin
          if (a_side) low_mirror <= acc;
          else low_one <= acc;
        end
        A_CHECK: if (outer_phase && compare_equal && threshold_valid) tied <= 1'b1;
        A_PHASE: begin
          if (outer_phase) begin
            if (compare_low) begin
              outer_done <= hold_r;
              trial_binding <= a_phase;
            end
          end else begin
            centre_done <= hold_r;
            centre_known <= 1'b1;
            centre_greater <= !compare_low && !compare_equal;
            centre_equal <= compare_equal;
            feasible <= !compare_low || stage == S_BASE;
            if (stage == S_BASE) base <= hold_r;
          end
        end
        default: ;
      endcase
    end
    if (engine_start) begin
      outer_done <= floor_value;
      trial_binding <= CENTRE;
      tied <= threshold_valid && threshold_binding == CENTRE;
      centre_known <= 1'b0;
    end
  end

  // SEARCH CONTROL

  // Moves of a group: entry a to each code but its own, or both entries a code down or up
  logic [2:0] next_trial, next_start;
  logic       more_trials, next_valid, trial_valid, next_ready;

  // the next move goes straight on after a rejected trial when it is a move at all
  always_ff @(posedge clk) next_ready <= more_trials && next_valid;

  assign next_trial = trial + 3'd1;
  assign more_trials = pair_group ? trial != 3'd3 : trial != 3'd7;
  assign trial_valid = pair_group ? (trial[1] ? code_a != 3'd7 : code_a != 3'd0) && (trial[0] ? code_b != 3'd7 : code_b != 3'd0)
                                  : trial != code_a;
  assign next_valid = pair_group ? (next_trial[1] ? code_a != 3'd7 : code_a != 3'd0)
                                   && (next_trial[0] ? code_b != 3'd7 : code_b != 3'd0)
                                 : next_trial != code_a;
  assign next_start = {1'b0, start_index} + 3'd1;

  always_comb begin
    engine_start = 1'b0;
    engine_prune = 1'b1;
    engine_centre_only = 1'b0;
    engine_binding = threshold_valid ? threshold_binding : CENTRE;
    case (state)
      C_BASE: begin
        engine_start = 1'b1;
        engine_prune = 1'b0;
        engine_centre_only = warm_q;
        engine_binding = CENTRE;
      end
      C_EVAL_END: begin
        engine_start = stage == S_BASE && warm_q;
        engine_prune = 1'b0;
        engine_binding = CENTRE;
      end
      C_LAUNCH: engine_start = 1'b1;
      C_TRIAL:  engine_start = reject_q && next_ready;
      C_START_END: engine_start = threshold_valid && best_valid;
      C_NEXT_START: begin
        engine_start = !warm_q && start_index != 2'd3;
        engine_prune = 1'b0;
        engine_binding = CENTRE;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= C_IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      table_out <= TWO_LEVEL;
      best_valid <= 1'b0;
      threshold_valid <= 1'b0;
      threshold_strict <= 1'b1;
      stage <= S_BASE;
    end else begin
      done <= 1'b0;
      case (state)
        C_IDLE: if (start) begin
          busy <= 1'b1;
          warm_q <= warm;
          state <= C_SETUP;
          stage <= S_BASE;
          start_index <= '0;
          best_valid <= 1'b0;
          threshold_valid <= 1'b0;
          threshold_strict <= 1'b1;
          group_a <= '0;
          group_b <= '0;
        end

        // level order, total and floor, then the two-level table in full
        C_SETUP: if (setup_done) state <= C_BASE;

        // the floor is in its register
        C_BASE: begin
          origin <= start_table(3'd0);
          state <= C_EVAL;
        end

        C_EVAL: if (engine_done) state <= C_EVAL_END;

        C_EVAL_END: begin
          if (stage == S_BASE && warm_q) begin
            origin <= init_table;
            stage <= S_START;
            state <= C_EVAL;
          end else begin
            threshold_valid <= feasible;
            threshold_strict <= 1'b1;
            threshold_outer <= outer_done;
            threshold_centre <= centre_done;
            threshold_swing <= trial_swing;
            threshold_binding <= trial_binding;
            current_moved <= 1'b0;
            stage <= S_TRIALS;
            sweep <= '0;
            changed <= 1'b0;
            group_won <= 1'b0;
            pair_group <= 1'b0;
            group_a <= '0;
            group_b <= '0;
            state <= C_GROUP;
          end
        end

        C_GROUP: begin
          code_a <= entry_of(origin, group_a);
          code_b <= entry_of(origin, group_b);
          trial <= '0;
          state <= C_PICK;
        end

        // a move that leaves 0..7 or keeps the code is passed over
        C_PICK: begin
          if (trial_valid) state <= C_LAUNCH;
          else if (more_trials) trial <= next_trial;
          else state <= C_GROUP_END;
        end

        C_LAUNCH: state <= C_TRIAL;

        C_TRIAL: begin
          if (reject_q) begin
            if (!more_trials) begin
              state <= C_GROUP_END;
            end else begin
              trial <= next_trial;
              if (!next_ready) state <= C_PICK;
            end
          end else if (engine_done) begin
            state <= C_WIN;
          end
        end

        // the trial beats the threshold: it is the group's best so far
        C_WIN: begin
          current_moved <= 1'b1;
          current_pair <= pair_group;
          current_a <= group_a;
          current_b <= group_b;
          current_new_a <= trial_new_a;
          current_new_b <= trial_new_b;
          threshold_valid <= 1'b1;
          threshold_strict <= 1'b0;
          threshold_outer <= outer_done;
          threshold_centre <= centre_done;
          threshold_swing <= trial_swing;
          threshold_binding <= trial_binding;
          group_won <= 1'b1;
          if (more_trials) begin
            trial <= next_trial;
            state <= C_PICK;
          end else begin
            state <= C_GROUP_END;
          end
        end

        C_GROUP_END: begin
          threshold_strict <= 1'b1;
          group_won <= 1'b0;
          state <= C_GROUP;
          if (pair_group && group_a == 3'd6) begin
            // end of a sweep, whose new origin is the threshold's table
            origin <= scored_table;
            current_moved <= 1'b0;
            pair_group <= 1'b0;
            group_a <= '0;
            group_b <= '0;
            changed <= 1'b0;
            sweep <= sweep + 2'd1;
            if (!(changed || group_won) || sweep == 2'd3) state <= C_START_END;
          end else begin
            if (group_won) changed <= 1'b1;
            if (!pair_group) begin
              if (group_a == 3'd7) begin
                pair_group <= 1'b1;
                group_a <= 3'd0;
                group_b <= 3'd1;
              end else begin
                group_a <= group_a + 3'd1;
                group_b <= group_a + 3'd1;
              end
            end else if (group_b != 3'd7) begin
              group_b <= group_b + 3'd1;
            end else begin
              group_a <= group_a + 3'd1;
              group_b <= group_a + 3'd2;
            end
          end
        end

        // The first start with the largest key wins: the best table so far, held in
        // table_out, changes places with the origin and is scored against this start's
        // key, and keeps its place if it reaches it.
        C_START_END: begin
          stage <= S_BEST;
          if (threshold_valid && !best_valid) begin
            best_valid <= 1'b1;
            table_out <= origin;
          end
          if (threshold_valid && best_valid) begin
            origin <= table_out;
            table_out <= origin;
            threshold_strict <= 1'b0;
            state <= C_BEST;
          end else begin
            state <= C_NEXT_START;
          end
        end

        C_BEST: begin
          if (reject_q) begin
            state <= C_NEXT_START;
          end else if (engine_done) begin
            table_out <= origin;
            state <= C_NEXT_START;
          end
        end

        C_NEXT_START: begin
          if (!warm_q && start_index != 2'd3) begin
            start_index <= start_index + 2'd1;
            origin <= start_table(next_start);
            stage <= S_START;
            state <= C_EVAL;
          end else begin
            state <= C_FINISH;
          end
        end

        C_FINISH: begin
          if (!best_valid) table_out <= TWO_LEVEL;
          done <= 1'b1;
          busy <= 1'b0;
          state <= C_IDLE;
        end

        default: state <= C_IDLE;
      endcase
    end
  end

endmodule
