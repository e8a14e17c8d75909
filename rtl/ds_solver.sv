// Direct search of one pin's RAM-DAC table on integer cursors and code levels.
module ds_solver (
  input  logic        clk, rst_n,
  input  logic        start,        // pulse; inputs held while busy
  input  logic        warm,         // 1: start from init_table only (tracking)
  input  logic [95:0] cursors,      // p[ph][k] at [8*(4*ph + k) +: 8], signed
  input  logic [95:0] levels,       // L[c] at [12*c +: 12], signed
  input  logic [23:0] init_table,   // T[e] at [3*e +: 3], e = 0..7
  input  logic [7:0]  floor_num,
  output logic        busy,
  output logic        done,         // pulse, table_out valid from then on
  output logic [23:0] table_out);

  localparam int HOLD_BITS = 23;                             // hold, also the centre swing
  localparam int PAIR_BITS = 21;                             // two products
  localparam int CELL_BITS = 22;                             // four products
  localparam int KEY_BITS = 23;                             // opening, key
  localparam int FLOOR_BITS = 24;                             // floor accumulator
  localparam int SWING_BITS = 6;                              // table swing

  localparam logic [23:0] TWO_LEVEL = {3'd7, 3'd7, 3'd7, 3'd7, 3'd0, 3'd0, 3'd0, 3'd0};

  localparam logic [1:0] LEAF_A = 2'd0, LEAF_T0 = 2'd1, LEAF_D = 2'd2, LEAF_T1 = 2'd3;

  localparam logic [3:0] C_IDLE = 4'd0, C_TOTAL = 4'd1, C_FLOOR = 4'd2, C_EVAL = 4'd3,
                         C_EVAL_END = 4'd4, C_GROUP = 4'd5, C_TRIAL = 4'd6, C_COMPLETE = 4'd7,
                         C_GROUP_END = 4'd8, C_START_END = 4'd9, C_BEST = 4'd10, C_NEXT_START = 4'd11,
                         C_FINISH = 4'd12;
  localparam logic [1:0] S_BASE = 2'd0, S_START = 2'd1, S_TRIALS = 2'd2;

  // HELPERS

  // Every function takes what it reads as arguments, so that a continuous
  // assignment around it follows every input in every simulator.
  function automatic logic signed [7:0] cursor_of(input logic [95:0] bus, input logic [1:0] phase,
                                                  input logic [1:0] tap);
    return bus[8 * {phase, tap} +: 8];
  endfunction

  function automatic logic signed [11:0] level_of(input logic [95:0] bus, input logic [2:0] code);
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

  function automatic logic [SWING_BITS-1:0] swing_of(input logic [23:0] table_free);
    logic [SWING_BITS-1:0] sum;
    sum = '0;
    for (int entry = 0; entry < 8; entry++)
      sum = sum + SWING_BITS'(swing_part(table_free[3 * entry +: 3]));
    return sum;
  endfunction

  // Cell of the pattern that holds an entry at tap 0
  function automatic logic [1:0] main_cell(input logic [2:0] entry);
    return entry[2] ? entry[1:0] : ~entry[1:0];
  endfunction

  // First cell not yet scored, moved entries' cells ahead of the rest
  function automatic logic [1:0] unscored_cell(input logic [3:0] scored, input logic [1:0] preferred,
                                           input logic [1:0] also);
    if (!scored[preferred]) return preferred;
    if (!scored[also]) return also;
    for (int candidate = 0; candidate < 4; candidate++)
      if (!scored[candidate]) return 2'(candidate);
    return 2'd0;
  endfunction

  // Phase of each evaluation slot: the binding phase first
  function automatic logic [1:0] phase_of(input logic [1:0] binding, input logic [1:0] slot);
    case (binding)
      2'd0:    return slot;
      2'd2:    return 2'd2 - slot;
      default: return (slot == 2'd0) ? 2'd1 : (slot == 2'd1) ? 2'd0 : 2'd2;
    endcase
  endfunction

  // STATE

  logic [3:0]  state;
  logic [1:0]  stage;
  logic [1:0]  start_index;
  logic [1:0]  sweep;
  logic        changed;
  logic        pair_group;
  logic [2:0]  group_a, group_b;
  logic [2:0]  trial;
  logic        group_best_valid;
  logic [2:0]  group_best_trial;
  logic [23:0] current;
  logic [23:0] origin;                                // table at the sweep's start, every trial moves it
  logic [23:0] best_table;
  logic        best_valid;
  logic signed [KEY_BITS-1:0] best_outer, best_centre;
  logic [SWING_BITS-1:0]        best_swing;
  logic signed [KEY_BITS-1:0] base;
  logic signed [FLOOR_BITS-1:0] floor_value;
  logic [3:0]  floor_step;
  logic [7:0]  floor_bits;                            // floor_num, shifted down a bit a step
  logic        engine_start;                          // first operation of a table next cycle
  logic        flush;                                 // drop the operations in flight

  // Threshold: the current table's key, or the group's best once there is one
  logic                 threshold_valid, threshold_strict;
  logic signed [KEY_BITS-1:0] threshold_outer, threshold_centre;
  logic [SWING_BITS-1:0]        threshold_swing;

  // Worst pattern of each phase and side: cell, x1 and w of the first alternatives
  logic [23:0] current_worst, group_best_worst, trial_worst;
  logic [1:0]  current_binding, group_best_binding;

  // TRIAL TABLE

  logic        trying;                                // work table is a trial move of the sweep's start
  logic [23:0] work;
  logic [2:0]  code_a, code_b;
  logic [7:0]  valid_trials;

  assign code_a = entry_of(origin, group_a);
  assign code_b = entry_of(origin, group_b);

  // Moved entries and their neighbouring codes, held for the group
  logic [7:0] mask_a, mask_b;
  logic [2:0] down_a, up_a, down_b, up_b;

  always_ff @(posedge clk)
    if (state == C_GROUP) begin
      mask_a <= 8'd1 << group_a;
      mask_b <= pair_group ? 8'd1 << group_b : 8'd0;
      down_a <= code_a - 3'd1;
      up_a <= code_a + 3'd1;
      down_b <= code_b - 3'd1;
      up_b <= code_b + 3'd1;
    end

  function automatic logic [23:0] trial_table(input logic [23:0] start_table, input logic pair,
                                              input logic [7:0] moved_a, input logic [7:0] moved_b,
                                              input logic [11:0] neighbours, input logic [2:0] move);
    logic [23:0] table_free;
    logic [2:0]  new_a, new_b;
    new_a = !pair ? move : move[1] ? neighbours[11:9] : neighbours[8:6];
    new_b = move[0] ? neighbours[5:3] : neighbours[2:0];
    for (int entry = 0; entry < 8; entry++)
      table_free[3 * entry +: 3] = moved_a[entry] ? new_a
                                 : moved_b[entry] ? new_b : start_table[3 * entry +: 3];
    return table_free;
  endfunction

  logic [23:0] trial_work, group_best_table;
  logic [11:0] neighbours;
  assign neighbours = {up_a, down_a, up_b, down_b};
  assign trial_work = trial_table(origin, pair_group, mask_a, mask_b, neighbours, trial);
  assign group_best_table = trial_table(origin, pair_group, mask_a, mask_b, neighbours, group_best_trial);
  assign work = trying ? trial_work : current;

  always_comb begin
    valid_trials = '0;
    if (!pair_group) begin
      valid_trials = ~(8'd1 << code_a);
    end else begin
      valid_trials[0] = code_a != 3'd0 && code_b != 3'd0;
      valid_trials[1] = code_a != 3'd0 && code_b != 3'd7;
      valid_trials[2] = code_a != 3'd7 && code_b != 3'd0;
      valid_trials[3] = code_a != 3'd7 && code_b != 3'd7;
    end
  end

  logic       more_trials;
  logic [2:0] next_trial, first_trial;
  logic [7:0] group_trials;                           // valid_trials of the group, from C_TRIAL on

  always_ff @(posedge clk)
    if (state == C_GROUP) group_trials <= valid_trials;

  always_comb begin
    more_trials = 1'b0;
    next_trial = '0;
    for (int move = 7; move >= 0; move--)
      if (group_trials[move] && 3'(move) > trial) begin
        more_trials = 1'b1;
        next_trial = 3'(move);
      end
    first_trial = '0;
    for (int move = 7; move >= 0; move--)
      if (valid_trials[move]) first_trial = 3'(move);
  end

  // Registered a cycle after the work table changes, read by the second key step of a
  // table. A trial's swing is the swing of the entries it keeps, registered with the
  // group, plus that of its moved entries, so the sum over the table is off its path.
  logic [2:0]            trial_a, trial_b;
  logic [SWING_BITS-1:0] origin_swing, kept_swing, trial_swing;

  assign trial_a = !pair_group ? trial : trial[1] ? up_a : down_a;
  assign trial_b = trial[0] ? up_b : down_b;

  always_ff @(posedge clk) begin
    if (state == C_GROUP)
      kept_swing <= origin_swing - SWING_BITS'(swing_part(code_a))
                  - (pair_group ? SWING_BITS'(swing_part(code_b)) : '0);
    if (trying) trial_swing <= kept_swing + SWING_BITS'(swing_part(trial_a))
                             + (pair_group ? SWING_BITS'(swing_part(trial_b)) : '0);
    else trial_swing <= swing_of(current);
  end

  // ISSUE
  // Each table phase scores four cells of both sides. A half of a cell pair
  // issues A, T0, D and T1 of side one, then of the mirror side; the first
  // half takes the alternatives of the current table's worst pattern.
  // The counters name the next operation, whose indices and tags are
  // registered a cycle before its operands are fetched. A new table loads its
  // first operation straight into that register, so the split costs a
  // dropped trial no cycle.

  logic       issuing, totalling, pruning;
  logic [1:0] slot, cell_pair;
  logic [3:0] step;
  logic [3:0] scored_one, scored_mirror;
  logic [1:0] order_binding, start_binding, main_first, main_second;

  // Phase order of a table, fixed when its first operation is loaded: the
  // binding phase of the current key first, the centre first for a start
  // table or while no feasible key is known.
  assign start_binding = ((state == C_GROUP || state == C_TRIAL || (state == C_COMPLETE))
                       && (threshold_valid || state == C_COMPLETE)) ? current_binding : 2'd1;

  always_ff @(posedge clk)
    if (engine_start) order_binding <= start_binding;
  assign main_first = main_cell(group_a);
  assign main_second = main_cell(pair_group ? group_b : group_a);

  // Table indices of a leaf: A and D name the two entries that differ in b[n+2] or b[n-4]
  function automatic logic [9:0] leaf_indices(input logic [1:0] leaf, input logic x1, input logic w,
                                              input logic y, input logic z);
    case (leaf)
      LEAF_A:  return {2'd0, 1'b0, x1, 1'b1, y, 1'b1, x1, 1'b1, y};
      LEAF_T0: return {2'd1, x1, 1'b1, y, z, x1, 1'b1, y, z};
      LEAF_D:  return {2'd3, y, z, w, 1'b0, y, z, w, 1'b1};
      default: return {2'd2, 1'b1, y, z, w, 1'b1, y, z, w};
    endcase
  endfunction

  // NEXT OPERATION

  logic       next_side, next_half, next_end;
  logic [1:0] next_leaf, next_phase, next_cell, next_cell_one, next_cell_mirror, next_alternatives;
  logic [9:0] next_indices;

  assign next_side = step[2];
  assign next_half = step[3];
  assign next_leaf = step[1:0];
  assign next_phase = totalling ? 2'd1 : phase_of(order_binding, slot);
  assign next_alternatives = current_worst[4 * {next_phase, next_side} +: 2];
  assign next_cell_one = (cell_pair == 2'd0) ? current_worst[4 * {next_phase, 1'b0} + 2 +: 2]
                                           : unscored_cell(scored_one, main_first, main_second);
  assign next_cell_mirror = (cell_pair == 2'd0) ? current_worst[4 * {next_phase, 1'b1} + 2 +: 2]
                                              : unscored_cell(scored_mirror, main_first, main_second);
  assign next_cell = next_side ? next_cell_mirror : next_cell_one;
  assign next_indices = totalling ? {step[1:0], 8'd0}
                    : leaf_indices(next_leaf, next_alternatives[1] ^ next_half, next_alternatives[0] ^ next_half,
                                   next_cell[1], next_cell[0]);
  assign next_end = totalling ? step == 4'd7 : cell_pair == 2'd3 && step == 4'd15 && slot == 2'd2;

  // FIRST OPERATION OF A TABLE

  logic       first_total;
  logic [1:0] first_phase, first_alternatives, first_cell;
  logic [9:0] first_indices;

  assign first_total = state == C_IDLE;
  assign first_phase = first_total ? 2'd1 : phase_of(start_binding, 2'd0);
  assign first_alternatives = current_worst[4 * {first_phase, 1'b0} +: 2];
  assign first_cell = current_worst[4 * {first_phase, 1'b0} + 2 +: 2];
  assign first_indices = first_total ? 10'd0
                       : leaf_indices(LEAF_A, first_alternatives[1], first_alternatives[0], first_cell[1], first_cell[0]);

  // DESCRIPTOR

  logic        issue_valid, issue_side, issue_half, issue_first, issue_total, issue_total_first;
  logic        issue_last_pair, issue_last_trial;
  logic [1:0]  issue_leaf, issue_cell, issue_phase;
  logic [9:0]  issue_indices;

  always_ff @(posedge clk) begin
    if (engine_start) begin
      issue_side <= 1'b0;
      issue_half <= 1'b0;
      issue_leaf <= LEAF_A;
      issue_cell <= first_cell;
      issue_phase <= first_phase;
      issue_indices <= first_indices;
      issue_first <= 1'b1;
      issue_total <= first_total;
      issue_total_first <= 1'b1;
      issue_last_pair <= 1'b0;
      issue_last_trial <= 1'b0;
    end else begin
      issue_side <= next_side;
      issue_half <= next_half;
      issue_leaf <= next_leaf;
      issue_cell <= next_cell;
      issue_phase <= next_phase;
      issue_indices <= next_indices;
      issue_first <= cell_pair == 2'd0;
      issue_total <= totalling;
      issue_total_first <= 1'b0;
      issue_last_pair <= cell_pair == 2'd3;
      issue_last_trial <= slot == 2'd2;
    end
    if (!rst_n) issue_valid <= 1'b0;
    else issue_valid <= engine_start || (issuing && !flush);
  end

  // CODES

  logic        fetch_valid, fetch_side, fetch_half, fetch_first, fetch_total, fetch_total_first;
  logic        fetch_last_pair, fetch_last_trial;
  logic [1:0]  fetch_leaf, fetch_cell, fetch_phase, fetch_tap;
  logic [2:0]  issue_code0, issue_code1;
  logic signed [11:0] fetch_level0, fetch_level1;

  // The mirror side scores -p L[7 - v]: it reads code 7 - v, and its cursor is negated below.
  // The levels are looked up here, a stage ahead of their compare, because desmo_host forms
  // the outer ones with adders.
  assign issue_code0 = (issue_total ? 3'd7 : code_at(work, issue_indices[7:4])) ^ {3{issue_side}};
  assign issue_code1 = (issue_total ? 3'd7 : code_at(work, issue_indices[3:0])) ^ {3{issue_side}};

  always_ff @(posedge clk) begin
    fetch_level0 <= level_of(levels, issue_code0);
    fetch_level1 <= level_of(levels, issue_code1);
    fetch_tap <= issue_indices[9:8];
    fetch_side <= issue_side;
    fetch_half <= issue_half;
    fetch_leaf <= issue_leaf;
    fetch_cell <= issue_cell;
    fetch_phase <= issue_phase;
    fetch_first <= issue_first;
    fetch_total <= issue_total;
    fetch_total_first <= issue_total_first;
    fetch_last_pair <= issue_last_pair;
    fetch_last_trial <= issue_last_trial;
    if (!rst_n || flush) fetch_valid <= 1'b0;
    else fetch_valid <= issue_valid;
  end

  // OPERANDS
  // The mirror side's cursor is negated here, where the path is short.

  logic signed [7:0]  operand_cursor;
  logic signed [8:0]  operand_signed_cursor;
  logic signed [11:0] operand_level;
  logic               operand_want_low;

  assign operand_cursor = cursor_of(cursors, fetch_phase, fetch_tap);
  assign operand_signed_cursor = fetch_side ? -9'(operand_cursor) : 9'(operand_cursor);

  // Of a pair that differs in b[n+2] or b[n-4] only the lower product can be the minimum
  assign operand_want_low = ~operand_cursor[7] ^ fetch_side;
  assign operand_level = ((fetch_level0 <= fetch_level1) == operand_want_low) ? fetch_level0 : fetch_level1;

  // PIPELINE TAGS

  logic        p1_valid, p1_side, p1_half, p1_first, p1_total, p1_total_first, p1_last_pair, p1_last_trial;
  logic [1:0]  p1_leaf, p1_cell, p1_phase;
  logic signed [8:0]  p1_cursor;
  logic signed [11:0] p1_level;

  logic        pm_valid, pm_side, pm_half, pm_first, pm_total, pm_total_first, pm_last_pair, pm_last_trial;
  logic [1:0]  pm_leaf, pm_cell, pm_phase;
  logic signed [12:0]   pm_part_high, pm_part_middle, pm_part_low;  // cursor times level bits 11:8, 7:4, 3:0

  logic        p2_valid, p2_side, p2_half, p2_first, p2_total, p2_last_pair, p2_last_trial;
  logic        p2_fresh;                             // chain starts from zero
  logic [1:0]  p2_leaf, p2_cell, p2_phase;
  logic signed [19:0]   p2_product;

  logic        p3_valid, p3_side, p3_half, p3_first, p3_last_pair, p3_last_trial;
  logic [1:0]  p3_cell, p3_phase;

  logic        p4_valid, p4_half, p4_last_pair, p4_last_trial;
  logic [1:0]  p4_phase;

  logic signed [KEY_BITS-1:0] p5_bound;

  // MULTIPLY
  // Three partial products of a nibble of the level each, summed in the next stage.

  logic [19:0] product_a, product_b, product_c, product_carry;

  assign product_a = 20'(pm_part_high) << 8;
  assign product_b = 20'(pm_part_middle) << 4;
  assign product_c = 20'(pm_part_low);
  assign product_carry = ((product_a & product_b) | (product_a & product_c) | (product_b & product_c)) << 1;

  always_ff @(posedge clk) begin
    p1_cursor <= operand_signed_cursor;
    p1_level <= operand_level;
    p1_side <= fetch_side;
    p1_half <= fetch_half;
    p1_leaf <= fetch_leaf;
    p1_cell <= fetch_cell;
    p1_phase <= fetch_phase;
    p1_first <= fetch_first;
    p1_total <= fetch_total;
    p1_total_first <= fetch_total_first;
    p1_last_pair <= fetch_last_pair;
    p1_last_trial <= fetch_last_trial;
    pm_part_high <= p1_cursor * $signed(p1_level[11:8]);
    pm_part_middle <= p1_cursor * $signed({1'b0, p1_level[7:4]});
    pm_part_low <= p1_cursor * $signed({1'b0, p1_level[3:0]});
    pm_side <= p1_side;
    pm_half <= p1_half;
    pm_leaf <= p1_leaf;
    pm_cell <= p1_cell;
    pm_phase <= p1_phase;
    pm_first <= p1_first;
    pm_total <= p1_total;
    pm_total_first <= p1_total_first;
    pm_last_pair <= p1_last_pair;
    pm_last_trial <= p1_last_trial;
    p2_product <= $signed((product_a ^ product_b ^ product_c) + product_carry);
    p2_side <= pm_side;
    p2_half <= pm_half;
    p2_leaf <= pm_leaf;
    p2_cell <= pm_cell;
    p2_phase <= pm_phase;
    p2_first <= pm_first;
    p2_total <= pm_total;
    p2_fresh <= pm_total ? pm_total_first : pm_leaf == LEAF_A || pm_leaf == LEAF_D;
    p2_last_pair <= pm_last_pair;
    p2_last_trial <= pm_last_trial;
  end

  always_ff @(posedge clk) begin
    if (!rst_n || flush) begin
      p1_valid <= 1'b0;
      pm_valid <= 1'b0;
      p2_valid <= 1'b0;
    end else begin
      p1_valid <= fetch_valid;
      pm_valid <= p1_valid;
      p2_valid <= pm_valid;
    end
  end

  // CHAIN
  // For b[n] = 1 the minimum over 64 patterns splits by b[n-1], b[n-2] into
  // four cells, E(x1) = A + T0 over b[n+1] and F(w) = D + T1 over b[n-3].
  // The sum and its difference from the value it may replace are formed
  // side by side, the difference carry-saved into one adder.
  // The two sides take turns, so E, F and their other-half flags are each kept as a
  // queue of two. The due entry belongs to the side of the next T0 or T1 and the last
  // entry to the side just written. Every table starts with a first half, which writes
  // them all.
  logic signed [HOLD_BITS-1:0] hold;
  logic signed [PAIR_BITS-1:0] e_due, e_last, f_due, f_last;
  logic                 e_other_due, e_other_last, f_other_due, f_other_last;
  logic signed [HOLD_BITS-1:0] addend, chain_sum;
  logic signed [PAIR_BITS-1:0] chain_value, chain_old, chain_new;
  logic [HOLD_BITS:0]          chain_a, chain_b, chain_c, chain_carry, chain_diff;
  logic                 chain_lower, chain_other;

  function automatic logic [HOLD_BITS:0] majority(input logic [HOLD_BITS:0] a, input logic [HOLD_BITS:0] b,
                                                  input logic [HOLD_BITS:0] c);
    return (a & b) | (a & c) | (b & c);
  endfunction

  assign chain_old = p2_leaf == LEAF_T1 ? f_due : e_due;
  assign addend = p2_fresh ? '0 : hold;
  assign chain_sum = addend + HOLD_BITS'(p2_product);
  assign chain_value = PAIR_BITS'(chain_sum);
  assign chain_a = (HOLD_BITS+1)'(addend);
  assign chain_b = (HOLD_BITS+1)'(p2_product);
  assign chain_c = ~(HOLD_BITS+1)'(chain_old);
  assign chain_carry = (majority(chain_a, chain_b, chain_c) << 1) | (HOLD_BITS+1)'(1);
  assign chain_diff = (chain_a ^ chain_b ^ chain_c) + chain_carry;
  assign chain_lower = p2_half == 1'b0 || chain_diff[HOLD_BITS];
  assign chain_new = chain_lower ? chain_value : chain_old;
  assign chain_other = chain_lower ? p2_half : p2_leaf == LEAF_T1 ? f_other_due : e_other_due;

  always_ff @(posedge clk) begin
    if (p2_valid) begin
      if (p2_total || p2_leaf == LEAF_A || p2_leaf == LEAF_D)
        hold <= chain_sum;
      if (!p2_total && p2_leaf == LEAF_T0) begin
        e_due <= e_last;
        e_last <= chain_new;
        e_other_due <= e_other_last;
        e_other_last <= chain_other;
      end
      if (!p2_total && p2_leaf == LEAF_T1) begin
        f_due <= f_last;
        f_last <= chain_new;
        f_other_due <= f_other_last;
        f_other_last <= chain_other;
      end
    end
  end

  always_ff @(posedge clk) begin
    p3_side <= p2_side;
    p3_half <= p2_half;
    p3_first <= p2_first;
    p3_cell <= p2_cell;
    p3_phase <= p2_phase;
    p3_last_pair <= p2_last_pair;
    p3_last_trial <= p2_last_trial;
    if (!rst_n || flush) p3_valid <= 1'b0;
    else p3_valid <= p2_valid && !p2_total && p2_leaf == LEAF_T1;
  end

  // CELLS
  // A half ends with T1: its sum is the pattern (first half) or the cell
  // (second half), and bounds that side's lowest signal.

  // The lows are a queue of two like E and F.
  logic signed [CELL_BITS-1:0] low_due, low_last, bound_one, bound_mirror;
  logic signed [CELL_BITS-1:0] cell_sum, cell_bound;
  logic [CELL_BITS:0]          cell_a, cell_b, cell_c, cell_diff;
  logic [CELL_BITS-1:0]        cell_carry;
  logic                 cell_lower;
  logic [3:0]           worst_one, worst_mirror;
  logic [3:0]           worst_found;

  assign cell_sum = CELL_BITS'(e_last) + CELL_BITS'(f_last);
  assign cell_a = (CELL_BITS+1)'(e_last);
  assign cell_b = (CELL_BITS+1)'(f_last);
  assign cell_c = ~(CELL_BITS+1)'(low_due);
  assign cell_carry = (cell_a[CELL_BITS-1:0] & cell_b[CELL_BITS-1:0])
                    | (cell_a[CELL_BITS-1:0] & cell_c[CELL_BITS-1:0])
                    | (cell_b[CELL_BITS-1:0] & cell_c[CELL_BITS-1:0]);
  assign cell_diff = (cell_a ^ cell_b ^ cell_c) + {cell_carry, 1'b1};
  assign cell_lower = p3_first || cell_diff[CELL_BITS];
  assign cell_bound = cell_lower ? cell_sum : low_due;

  // The first half took the worst pattern's x1 and w, the second half the others
  logic [1:0] cell_alternatives;
  assign cell_alternatives = current_worst[4 * {p3_phase, p3_side} +: 2];
  assign worst_found = {p3_cell, cell_alternatives[1] ^ e_other_last, cell_alternatives[0] ^ f_other_last};

  always_ff @(posedge clk) begin
    if (p3_valid) begin
      if (p3_side) bound_mirror <= cell_bound;
      else bound_one <= cell_bound;
      low_due <= low_last;
      low_last <= p3_half ? cell_bound : low_due;
      if (p3_half && cell_lower) begin
        if (p3_side) worst_mirror <= worst_found;
        else worst_one <= worst_found;
      end
    end
  end

  always_ff @(posedge clk) begin
    p4_half <= p3_half;
    p4_phase <= p3_phase;
    p4_last_pair <= p3_last_pair;
    p4_last_trial <= p3_last_trial;
    if (!rst_n || flush) p4_valid <= 1'b0;
    else p4_valid <= p3_valid && p3_side;
  end

  // BOUND AND FLOOR
  // The floor, (floor_num * swing) >>> 8, is formed one bit a cycle from the bottom. It has
  // an adder of its own because a shared one put muxes in front of the bound's adder.

  logic signed [FLOOR_BITS-1:0] floor_sum;

  assign floor_sum = floor_bits[0] ? floor_value + FLOOR_BITS'(hold) : floor_value;

  always_ff @(posedge clk)
    if (p4_valid) p5_bound <= KEY_BITS'(bound_one) + KEY_BITS'(bound_mirror);

  // CHECK
  // For the phase being scored the rest of the trial's key is fixed, so the
  // key unit turns the threshold into the least bound that can still win.
  // The check reads the two sides' bounds, not their registered sum:
  // bound_one + bound_mirror < need + need_above. Side one's bound and need are both
  // written at least three cycles before the check, so the margin left for the mirror
  // side is registered ahead and the check is a plain compare.

  logic signed [KEY_BITS-1:0] need;
  logic                 need_above, need_all;         // bound must exceed need; no bound can win
  logic signed [KEY_BITS:0]   check_margin;           // need + need_above - bound_one
  logic                 reject, check_end_phase, check_end_trial;

  always_ff @(posedge clk)
    check_margin <= (KEY_BITS+1)'(need) + (KEY_BITS+1)'(need_above) - (KEY_BITS+1)'(bound_one);

  assign reject = p4_valid && pruning && (need_all || (KEY_BITS+1)'(bound_mirror) < check_margin);
  assign flush = reject;
  assign check_end_phase = p4_valid && p4_half && p4_last_pair && !reject;
  assign check_end_trial = check_end_phase && p4_last_trial;

  // KEY UNIT
  // One comparator, stepped: a finished phase updates the trial's key, then
  // the need of the next phase is formed; starts and finishes share it.

  localparam logic [3:0] K_IDLE = 4'd0, K_UPDATE = 4'd1, K_NEED_OUTER = 4'd2, K_NEED_CENTRE = 4'd3,
                         K_FEASIBLE = 4'd4, K_BEST_OUTER = 4'd5, K_BEST_CENTRE = 4'd6, K_NEED_BASE = 4'd7,
                         K_NEED_TIE = 4'd8;
  localparam logic signed [KEY_BITS-1:0] LEAST = {1'b1, {(KEY_BITS-1){1'b0}}};

  logic [3:0]           key_step;
  logic [1:0]           need_slot, need_phase;      // phase_of(order_binding, need_slot)
  logic                 key_done, key_greater;
  logic signed [KEY_BITS-1:0] outer_done, centre_done;
  logic                 centre_known;
  logic [1:0]           trial_binding;
  logic                 outer_low, outer_equal;       // outer_done against the threshold's outer
  logic signed [KEY_BITS-1:0] compare_a, compare_b;
  logic                 compare_low, compare_equal, compare_greater, centre_wins_tie;
  logic                 swing_wins, best_start;
  logic                 feasible;                     // start table reaches the two-level centre

  assign swing_wins = threshold_strict ? trial_swing < threshold_swing : trial_swing <= threshold_swing;

  always_comb begin
    case (key_step)
      K_UPDATE:      begin compare_a = p5_bound;   compare_b = outer_done; end
      K_NEED_OUTER:  begin compare_a = outer_done; compare_b = threshold_outer; end
      K_NEED_CENTRE: begin compare_a = centre_done; compare_b = threshold_centre; end
      K_NEED_BASE:   begin compare_a = base;        compare_b = threshold_centre; end
      K_FEASIBLE:    begin compare_a = centre_done; compare_b = base; end
      K_BEST_OUTER:  begin compare_a = threshold_outer;  compare_b = best_outer; end
      K_BEST_CENTRE: begin compare_a = threshold_centre; compare_b = best_centre; end
      default:       begin compare_a = '0; compare_b = '0; end
    endcase
  end
  assign compare_low = compare_a < compare_b;
  assign compare_equal = compare_a == compare_b;
  assign compare_greater = !compare_low && !compare_equal;

  // Centre key of a tie on the outer key, known centre against the threshold's
  assign centre_wins_tie = !centre_known || compare_greater || (compare_equal && swing_wins);

  // A step never falls in the cycle of a table start, a phase end or best_start, so the
  // steps are written first and those events override them. This keeps reject off the
  // paths into need and the key registers.
  always_ff @(posedge clk) begin
    key_done <= 1'b0;
    case (key_step)
      K_UPDATE: begin
        if (need_phase != 2'd1) begin
          if (compare_low) begin
            outer_done <= p5_bound;
            trial_binding <= need_phase;
          end
        end else begin
          centre_done <= p5_bound;
          centre_known <= 1'b1;
        end
        need_slot <= need_slot + 2'd1;
        need_phase <= phase_of(order_binding, need_slot + 2'd1);
        if (need_slot != 2'd2) key_step <= K_NEED_OUTER;
        else if (!pruning && stage != S_BASE) key_step <= K_FEASIBLE;
        else begin key_step <= K_IDLE; key_done <= 1'b1; end
      end
      K_NEED_OUTER: begin
        outer_low <= compare_low;
        outer_equal <= compare_equal;
        key_step <= need_phase == 2'd1 ? K_NEED_BASE : K_NEED_CENTRE;
      end
      // an outer phase can at best tie the threshold's outer key
      K_NEED_CENTRE: begin
        key_step <= K_IDLE;
        need_all <= 1'b0;
        need_above <= 1'b0;
        need <= LEAST;
        if (threshold_valid) begin
          need <= threshold_outer;
          if (outer_low || (outer_equal && !centre_wins_tie)) need_all <= 1'b1;
          else need_above <= !centre_wins_tie;
        end
      end
      // the centre must reach the two-level opening, and the threshold when the outer keys tie
      K_NEED_BASE: begin
        key_step <= K_IDLE;
        need_all <= 1'b0;
        need_above <= 1'b0;
        need <= base;
        if (threshold_valid && outer_low) need_all <= 1'b1;
        else if (threshold_valid && outer_equal && !compare_greater) begin
          key_step <= K_NEED_TIE;
          need_above <= !swing_wins;
        end
      end
      // A step of its own keeps the compare off need's data inputs. The first check
      // of the phase comes four cycles later.
      K_NEED_TIE: begin
        key_step <= K_IDLE;
        need <= threshold_centre;
      end
      K_FEASIBLE: begin
        feasible <= !compare_low;
        key_step <= K_IDLE;
        key_done <= 1'b1;
      end
      K_BEST_OUTER: begin
        key_greater <= compare_greater;
        if (compare_equal) key_step <= K_BEST_CENTRE;
        else begin key_step <= K_IDLE; key_done <= 1'b1; end
      end
      K_BEST_CENTRE: begin
        key_greater <= compare_greater || (compare_equal && threshold_swing < best_swing);
        key_step <= K_IDLE;
        key_done <= 1'b1;
      end
      default: key_step <= K_IDLE;
    endcase

    if (check_end_phase) begin
      key_step <= K_UPDATE;
      trial_worst[8 * p4_phase +: 8] <= {worst_mirror, worst_one};
    end
    if (best_start) key_step <= K_BEST_OUTER;
    if (engine_start) begin
      key_step <= K_NEED_OUTER;
      need_slot <= '0;
      need_phase <= phase_of(start_binding, 2'd0);
      outer_done <= KEY_BITS'(floor_value);
      centre_known <= 1'b0;
      trial_binding <= 2'd1;
    end
    if (!rst_n) begin
      key_step <= K_IDLE;
      key_done <= 1'b0;
    end
  end

  // ISSUE COUNTERS

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      issuing <= 1'b0;
    end else if (engine_start) begin
      issuing <= 1'b1;
      slot <= '0;
      cell_pair <= '0;
      step <= 4'd1;
      scored_one <= '0;
      scored_mirror <= '0;
    end else if (flush) begin
      issuing <= 1'b0;
    end else if (issuing) begin
      step <= step + 4'd1;
      if (next_end) issuing <= 1'b0;
      if (!totalling && step == 4'd15) begin
        cell_pair <= cell_pair + 2'd1;
        scored_one <= scored_one | (4'd1 << next_cell_one);
        scored_mirror <= scored_mirror | (4'd1 << next_cell_mirror);
        if (cell_pair == 2'd3) begin
          slot <= slot + 2'd1;
          scored_one <= '0;
          scored_mirror <= '0;
        end
      end
    end
  end

  // SEARCH CONTROL

  // De-emphasis start tables move repeated bits toward mid-level
  logic [2:0] next_start;
  logic       more_starts;
  assign next_start = {1'b0, start_index} + 3'd1;
  assign more_starts = !warm && start_index != 2'd3;

  always_comb begin
    case (state)
      C_IDLE:       engine_start = start;
      C_FLOOR:      engine_start = floor_step == 4'd8;
      C_EVAL_END:   engine_start = key_done && stage == S_BASE && warm;
      C_GROUP:      engine_start = 1'b1;
      C_TRIAL:      engine_start = reject && more_trials;
      C_COMPLETE:   engine_start = key_done && more_trials;
      C_NEXT_START: engine_start = more_starts;
      default:      engine_start = 1'b0;
    endcase
  end
  assign best_start = state == C_START_END && threshold_valid && best_valid;

  assign totalling = state == C_TOTAL;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= C_IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      table_out <= TWO_LEVEL;
      best_valid <= 1'b0;
      group_best_valid <= 1'b0;
      threshold_valid <= 1'b0;
      pruning <= 1'b0;
      trying <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        C_IDLE: if (start) begin
          busy <= 1'b1;
          state <= C_TOTAL;
          stage <= S_BASE;
          start_index <= '0;
          current <= TWO_LEVEL;
          current_worst <= '0;
          best_valid <= 1'b0;
          group_best_valid <= 1'b0;
          threshold_valid <= 1'b0;
          pruning <= 1'b0;
          trying <= 1'b0;
        end

        // centre swing into hold, then the floor
        C_TOTAL: if (!issuing && !issue_valid && !fetch_valid && !p1_valid && !pm_valid && !p2_valid) begin
          state <= C_FLOOR;
          floor_step <= '0;
          floor_value <= '0;
          floor_bits <= floor_num;
        end

        C_FLOOR: begin
          if (floor_step != 4'd8) begin
            floor_value <= floor_sum >>> 1;
            floor_step <= floor_step + 4'd1;
            floor_bits <= floor_bits >> 1;
          end else begin
            state <= C_EVAL;
          end
        end

        // full score of the two-level table or of a start table
        C_EVAL: if (check_end_trial) state <= C_EVAL_END;

        C_EVAL_END: if (key_done) begin
          if (stage == S_BASE) base <= centre_done;
          threshold_valid <= stage == S_BASE || feasible;
          threshold_outer <= outer_done;
          threshold_centre <= centre_done;
          threshold_swing <= trial_swing;
          threshold_strict <= 1'b1;
          current_worst <= trial_worst;
          current_binding <= trial_binding;
          if (stage == S_BASE && warm) begin
            stage <= S_START;
            current <= init_table;
            state <= C_EVAL;
          end else begin
            stage <= S_TRIALS;
            origin <= current;
            origin_swing <= trial_swing;
            sweep <= '0;
            changed <= 1'b0;
            pair_group <= 1'b0;
            group_a <= '0;
            group_b <= '0;
            state <= C_GROUP;
          end
        end

        C_GROUP: begin
          trial <= first_trial;
          trying <= 1'b1;
          pruning <= 1'b1;
          state <= C_TRIAL;
        end

        C_TRIAL: begin
          if (reject) begin
            if (more_trials) trial <= next_trial;
            else state <= C_GROUP_END;
          end else if (check_end_trial) begin
            state <= C_COMPLETE;
          end
        end

        // the trial beats the threshold: it is the group's best so far
        C_COMPLETE: if (key_done) begin
          group_best_valid <= 1'b1;
          group_best_trial <= trial;
          group_best_worst <= trial_worst;
          group_best_binding <= trial_binding;
          threshold_valid <= 1'b1;
          threshold_strict <= 1'b0;
          threshold_outer <= outer_done;
          threshold_centre <= centre_done;
          threshold_swing <= trial_swing;
          if (more_trials) begin
            trial <= next_trial;
            state <= C_TRIAL;
          end else begin
            state <= C_GROUP_END;
          end
        end

        C_GROUP_END: begin
          if (group_best_valid) begin
            current <= group_best_table;
            current_worst <= group_best_worst;
            current_binding <= group_best_binding;
            group_best_valid <= 1'b0;
            threshold_strict <= 1'b1;
            changed <= 1'b1;
          end
          state <= C_GROUP;
          if (!pair_group) begin
            if (group_a == 3'd7) begin
              pair_group <= 1'b1;
              group_a <= 3'd0;
              group_b <= 3'd1;
            end else begin
              group_a <= group_a + 3'd1;
            end
          end else if (group_b != 3'd7) begin
            group_b <= group_b + 3'd1;
          end else if (group_a != 3'd6) begin
            group_a <= group_a + 3'd1;
            group_b <= group_a + 3'd2;
          end else begin
            // end of a sweep, whose new origin is the threshold's table
            origin <= group_best_valid ? group_best_table : current;
            origin_swing <= threshold_swing;
            pair_group <= 1'b0;
            group_a <= '0;
            group_b <= '0;
            changed <= 1'b0;
            sweep <= sweep + 2'd1;
            if (!(changed || group_best_valid) || sweep == 2'd3) begin
              state <= C_START_END;
              trying <= 1'b0;
              pruning <= 1'b0;
            end
          end
        end

        // the first start with the largest key wins
        C_START_END: begin
          if (threshold_valid && !best_valid) begin
            best_valid <= 1'b1;
            best_table <= current;
            best_outer <= threshold_outer;
            best_centre <= threshold_centre;
            best_swing <= threshold_swing;
          end
          state <= (threshold_valid && best_valid) ? C_BEST : C_NEXT_START;
        end

        C_BEST: if (key_done) begin
          if (key_greater) begin
            best_table <= current;
            best_outer <= threshold_outer;
            best_centre <= threshold_centre;
            best_swing <= threshold_swing;
          end
          state <= C_NEXT_START;
        end

        C_NEXT_START: begin
          if (more_starts) begin
            start_index <= start_index + 2'd1;
            current <= {~next_start, ~next_start, 3'd7, 3'd7, 3'd0, 3'd0, next_start, next_start};
            stage <= S_START;
            state <= C_EVAL;
          end else begin
            state <= C_FINISH;
          end
        end

        C_FINISH: begin
          table_out <= best_valid ? best_table : TWO_LEVEL;
          done <= 1'b1;
          busy <= 1'b0;
          state <= C_IDLE;
        end

        default: state <= C_IDLE;
      endcase
    end
  end

endmodule
