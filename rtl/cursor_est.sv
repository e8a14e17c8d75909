// Code levels and cursors of one pin at a time from VREF searches of slicer E, and its solver inputs.
module cursor_est (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        suspend,                        // give up the value in hand, keep the rest

  // MEASUREMENT
  input  logic        start,
  input  logic        warm,                           // search near each kept value, else the whole ladder
  input  logic [8:0]  pins_in,                        // one pin
  input  logic        single,                         // stop after each value until resume
  input  logic        resume,
  input  logic [4:0]  quarter,                        // delay codes per quarter UI
  input  logic [35:0] latencies,
  output logic        busy,
  output logic        holding,
  output logic        done,
  output logic [8:0]  failed_pins,
  output logic [7:0]  fail_code,                      // first failure of the measurement
  output logic [3:0]  fail_pin,
  output logic        warning,                        // a level of code 1 or 6 beyond the ladder
  output logic        on_cursors,

  // SOLVER INPUTS OF ONE PIN
  input  logic        load,
  output logic        loaded,
  output logic [95:0] cursors,                        // p[ph][k] at [8 (4 ph + k + 1) +: 8]
  output logic [95:0] levels,                         // L[c] at [12 c +: 12], eighths of a code
  output logic [6:0]  vref_mid,                       // rails' midpoint, VREF code

  // ENGINE
  output logic        point_start,
  output logic [1:0]  point_kind,
  output logic [2:0]  point_pattern,
  output logic [3:0]  point_arg,
  output logic [8:0]  point_pins,
  output logic        point_jump,
  output logic [2:0]  point_step,
  output logic        engage,
  output logic [8:0]  unit_pins,
  output logic [5:0]  phase_offset,
  input  logic        point_done,
  input  logic [8:0]  majority,

  // PIN BANK
  input  logic [6:0]  trial_vref_e,                   // of the unit's pin
  output logic [8:0]  search_write,
  output logic [6:0]  search_vref_e);

  localparam int PINS = 9;
  localparam int VALUES = 20;                         // kept of the last pin measured
  localparam int LAST_ENTRY = 22;
  localparam logic [1:0] MAJ = 2'd0, MAJ_SLOT = 2'd1;
  localparam logic [2:0] RUN = 3'd0, PULSE = 3'd1;
  localparam logic signed [11:0] HALF_RAILS = 12'sd635;  // 79.375 codes, in eighths

  // PROGRAM
  // Entries 0..5 are the levels of codes 1..6 at the centre. Each phase (early, centre,
  // late) then has the code-3 baseline and five pulse steps j = -2..2, the pulse at UI
  // 8 - j of the 16-UI frame; the centre's baseline is level 3, kept once. A pin samples
  // UI 8 + L[0], so it sees tap j + L[0] and takes the four steps that give taps -1..2.
  logic [4:0] entry;
  logic [1:0] phase;
  logic       is_pulse, is_base;
  logic [3:0] arg;

  always_comb begin
    is_pulse = 1'b0;
    is_base = 1'b0;
    phase = 2'd1;
    arg = {1'b0, entry[2:0] + 3'd1};
    if (entry >= 5'd6 && entry <= 5'd11) begin
      phase = 2'd0;
      is_base = entry == 5'd6;
      is_pulse = !is_base;
      arg = is_base ? 4'd3 : 4'(entry - 5'd9);
    end else if (entry >= 5'd12 && entry <= 5'd16) begin
      is_pulse = 1'b1;
      arg = 4'(entry - 5'd14);
    end else if (entry >= 5'd17) begin
      phase = 2'd2;
      is_base = entry == 5'd17;
      is_pulse = !is_base;
      arg = is_base ? 4'd3 : 4'(entry - 5'd20);
    end
  end

  // Whether the pin takes part in this entry, from the tap it sees. It is registered, and
  // BEGIN waits for the cycle in which it belongs to the present entry.
  logic [3:0] pin;
  logic [8:0] valid;
  logic [4:0] valid_entry;
  logic       ready;

  always_ff @(posedge clk)
    if (!rst_n) begin
      valid <= '0;
      valid_entry <= 5'h1f;
    end else begin
      logic signed [3:0] tap;
      tap = $signed(arg) + $signed({3'b000, latencies[4 * pin]});
      valid <= {PINS{!is_pulse || (tap >= -4'sd1 && tap <= 4'sd2)}};
      valid_entry <= entry;
    end

  assign ready = valid_entry == entry;

  // KEPT VALUES
  // A chain of twenty values in program order: the tail is the value of the same entry
  // in the last measurement, the start of a warm search. The pins take turns, so a warm
  // search starts from the last pin's value, and a value more than eight codes away is
  // searched again over the whole ladder.
  logic [7 * VALUES - 1:0] chain;
  logic [6:0] tail;
  assign tail = chain[7 * VALUES - 1 -: 7];

  // SEARCH
  // A warm search brackets 16 codes around the kept value and takes four steps; a result
  // at a bracket end is searched again over the whole ladder, seven steps. Each step moves
  // every pin by the same amount, so the engine waits the settling of that step.
  localparam logic [2:0] IDLE = 3'd0, BEGIN = 3'd1, STEP = 3'd2, CHECK = 3'd4, STORE = 3'd5,
                         PAUSED = 3'd6, FINISH = 3'd7;
  logic [2:0] state;
  logic [8:0] pins, active, all_one, all_zero;
  logic       warm_mode, full_round;
  logic [5:0] move;                                   // next step, one-hot, 0 after the last

  function automatic logic [3:0] index_of(input logic [8:0] one_hot);
    logic [3:0] n;
    n = '0;
    for (int p = 8; p >= 0; p--) if (one_hot[p]) n = 4'(p);
    return n;
  endfunction

  function automatic logic [2:0] bit_length(input logic [5:0] value);
    logic [2:0] n;
    n = 3'd0;
    for (int k = 0; k < 6; k++) if (value[k]) n = 3'(k + 1);
    return n;
  endfunction

  // trial codes: the start of a round, or the step after a verdict
  logic       starting;                               // BEGIN, or a round over the whole ladder
  logic [8:0] round_pins;

  logic [6:0] search_trial;

  always_comb begin
    logic [6:0] t, kept;
    t = trial_vref_e;
    kept = tail < 7'd8 ? 7'd8 : tail > 7'd120 ? 7'd120 : tail;
    if (starting) search_trial = state == BEGIN && warm_mode ? kept : 7'd64;
    else if (move == 6'd0) search_trial = majority[pin] ? t : t - 7'd1;
    else search_trial = majority[pin] ? t + {1'b0, move} : t - {1'b0, move};
  end

  assign search_vref_e = search_trial;

  assign search_write = starting ? round_pins : state == STEP && point_done ? active : 9'd0;

  // FAILURES
  // A whole-ladder result at 0 or 127 is clipped: levels 1 and 6 are mended at the load,
  // any other value fails the pin with its own code.
  logic [8:0] clipped, failing;
  logic [3:0] first_failing;
  logic [7:0] entry_code;
  assign clipped = full_round ? active & (all_one | all_zero) : 9'd0;
  assign failing = entry == 5'd0 || entry == 5'd5 ? 9'd0 : clipped;
  always_comb begin
    logic [1:0] tap;
    first_failing = pin;
    tap = 2'(arg + {3'b000, latencies[4 * pin]} + 4'd1);
    entry_code = is_base ? {6'b010111, phase} : is_pulse ? {4'b0101, phase, tap} : {5'b01000, 3'(entry + 5'd1)};
  end

  always_ff @(posedge clk)
    if (!rst_n || abort) begin
      state <= IDLE;
      pins <= '0;
      pin <= '0;
      active <= '0;
      all_one <= '0;
      all_zero <= '0;
      warm_mode <= 1'b0;
      full_round <= 1'b0;
      move <= '0;
      entry <= '0;
      failed_pins <= '0;
      fail_code <= '0;
      fail_pin <= '0;
      warning <= 1'b0;
      phase_offset <= '0;
    end else begin
      if (suspend && state != IDLE && state != FINISH && state != STORE) begin
        state <= PAUSED;
      end else case (state)
        IDLE:
          if (start) begin
            pins <= pins_in;
            pin <= index_of(pins_in);
            warm_mode <= warm;
            entry <= '0;
            failed_pins <= '0;
            fail_code <= '0;
            fail_pin <= '0;
            warning <= 1'b0;
            state <= BEGIN;
          end

        BEGIN:
          if (entry > 5'(LAST_ENTRY)) state <= FINISH;
          else if (!ready) ;
          else if ((pins & valid) == 9'd0) entry <= entry + 5'd1;
          else begin
            active <= pins & valid;
            all_one <= '1;
            all_zero <= '1;
            full_round <= !warm_mode;
            move <= warm_mode ? 6'd4 : 6'd32;
            phase_offset <= phase == 2'd0 ? 6'd0 - {1'b0, quarter} : phase == 2'd2 ? {1'b0, quarter} : 6'd0;
            state <= STEP;
          end

        // each verdict steps the trials at once
        STEP:
          if (point_done) begin
            all_one <= all_one & (majority | ~active);
            all_zero <= all_zero & (~majority | ~active);
            if (move == 6'd0) state <= CHECK;
            else move <= move >> 1;
          end

        CHECK: begin
          if (!full_round && (active & (all_one | all_zero)) != 9'd0) begin
            active <= active & (all_one | all_zero);
            all_one <= '1;
            all_zero <= '1;
            full_round <= 1'b1;
            move <= 6'd32;
            state <= STEP;
          end else state <= STORE;
        end

        STORE: begin
          if (entry == 5'd0 || entry == 5'd5) warning <= warning || clipped != 9'd0;
          if (failing != 9'd0 && failed_pins == 9'd0) begin
            fail_code <= entry_code;
            fail_pin <= first_failing;
          end
          failed_pins <= failed_pins | failing;
          entry <= entry + 5'd1;
          state <= single ? PAUSED : BEGIN;
        end

        PAUSED:
          if (resume) state <= BEGIN;

        default: state <= IDLE;
      endcase
    end

  assign starting = (state == BEGIN && ready && entry <= 5'(LAST_ENTRY) && (pins & valid) != 9'd0)
                    || (state == CHECK && !full_round && (active & (all_one | all_zero)) != 9'd0);
  assign round_pins = state == BEGIN ? pins & valid : active & (all_one | all_zero);
  assign point_start = starting || (state == STEP && point_done && move != 6'd0);
  assign point_kind = is_pulse ? MAJ_SLOT : MAJ;
  assign point_pattern = is_pulse ? PULSE : RUN;
  assign point_arg = arg;
  assign point_pins = starting ? round_pins : active;
  assign point_jump = starting;
  assign point_step = starting ? 3'd0 : bit_length(move);
  assign engage = state == BEGIN || state == STEP || state == CHECK || state == STORE;
  assign unit_pins = active;
  assign busy = state != IDLE;
  assign holding = state == PAUSED;
  assign done = state == FINISH;
  assign on_cursors = entry >= 5'd6;

  // store the results of the entry, or rotate the loaded pin's chain
  logic [4:0] rotation;
  logic       rotating;

  always_ff @(posedge clk)
    if (state == STORE && (pins & valid) != 9'd0) chain <= {chain[7 * VALUES - 8:0], trial_vref_e};
    else if (rotating) chain <= {chain[7 * VALUES - 8:0], tail};

  // LOAD
  // The chain of the pin measured last turns once, its values passing the tail in program order into the
  // solver's inputs; then floor(4 S / 3) by a serial division and the mended outer levels.
  localparam logic [1:0] FREE = 2'd0, TURN = 2'd1, DIVIDE = 2'd2, MEND = 2'd3;
  logic [1:0]  load_state;
  logic [6:0]  value, base, level_three;
  logic [41:0] level_hold;                            // level c at [7 (c - 1) +: 7]
  logic [95:0] cursor_hold;
  logic [11:0] middle;                                // sum of levels, then floor(4 S / 3)
  logic [1:0]  remainder;
  logic [3:0]  count;
  logic [2:0]  partial;
  logic        quotient_bit;

  assign value = tail;

  assign rotating = load_state == TURN;
  assign partial = {remainder, middle[11]};
  assign quotient_bit = partial >= 3'd3;

  always_ff @(posedge clk)
    if (!rst_n || abort) begin
      load_state <= FREE;
      rotation <= '0;
      loaded <= 1'b0;
      count <= '0;
      remainder <= '0;
    end else begin
      loaded <= 1'b0;
      case (load_state)
        FREE:
          if (load) begin
            load_state <= TURN;
            rotation <= '0;
            middle <= '0;
          end
        TURN: begin
          rotation <= rotation + 5'd1;
          if (rotation < 5'd6) begin
            level_hold <= {value, level_hold[41:7]};
            middle <= middle + {5'd0, value};
          end else if (rotation == 5'd6 || rotation == 5'd15) base <= value;
          else cursor_hold <= {{1'b0, value} - {1'b0, rotation >= 5'd11 && rotation < 5'd15 ? level_three : base},
                               cursor_hold[95:8]};
          if (rotation == 5'd2) level_three <= value;
          if (rotation == 5'd19) begin
            load_state <= DIVIDE;
            count <= '0;
            remainder <= '0;
          end
        end
        DIVIDE: begin
          // scale S by four, then twelve division steps
          if (count == 4'd0) middle <= {middle[9:0], 2'b00};
          else begin
            middle <= {middle[10:0], quotient_bit};
            remainder <= quotient_bit ? 2'(partial - 3'd3) : partial[1:0];
          end
          count <= count + 4'd1;
          if (count == 4'd12) load_state <= MEND;
        end
        default: begin
          load_state <= FREE;
          loaded <= 1'b1;
        end
      endcase
    end

  // SOLVER INPUTS
  // A level of code 1 or 6 at a ladder end is replaced by the mean of its rail and the
  // next inner level.
  logic signed [11:0] rail_low, rail_high;
  logic [6:0]         level_one, level_six;
  logic [11:0]        mended_one, mended_six, rounded;
  logic signed [12:0] sum_one, sum_six;

  assign rail_low = $signed(middle) - HALF_RAILS;
  assign rail_high = $signed(middle) + HALF_RAILS;
  assign level_one = level_hold[6:0];
  assign level_six = level_hold[41:35];
  assign sum_one = 13'(rail_low) + 13'({3'b0, level_hold[13:7], 3'b0});
  assign sum_six = 13'(rail_high) + 13'({3'b0, level_hold[34:28], 3'b0});
  assign mended_one = 12'(sum_one >>> 1);
  assign mended_six = 12'(sum_six >>> 1);
  assign cursors = cursor_hold;

  // registered, so that the rails' adders stay off the solver's paths; they are final at
  // the edge that raises loaded
  always_ff @(posedge clk) begin
    levels[0 +: 12] <= rail_low;
    levels[12 +: 12] <= level_one == 7'd0 || level_one == 7'd127 ? mended_one : {2'b0, level_one, 3'b0};
    for (int c = 2; c <= 5; c++) levels[12 * c +: 12] <= {2'b0, level_hold[7 * (c - 1) +: 7], 3'b0};
    levels[72 +: 12] <= level_six == 7'd0 || level_six == 7'd127 ? mended_six : {2'b0, level_six, 3'b0};
    levels[84 +: 12] <= rail_high;
  end

  assign rounded = (middle + 12'd4) >> 3;
  assign vref_mid = rounded[11:7] != 5'd0 ? 7'd127 : rounded[6:0];

endmodule
