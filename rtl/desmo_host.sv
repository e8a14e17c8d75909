// Host write side of the byte: data path of nine pins, training and tracking logic, registers.
module desmo_host (
  input  logic         clk,
  input  logic         clk2x,
  input  logic         rst_n,
  input  logic [63:0]  user_data,
  input  logic         user_valid,
  input  logic         idle_grant,
  output logic [107:0] phy_code,
  output logic         phy_user,
  output logic [62:0]  rx_delay,
  output logic [62:0]  rx_vref_e,
  output logic [62:0]  rx_vref_o,
  input  logic [71:0]  rx_dec,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,
  output logic         trained,
  output logic         fail,
  output logic         starved,
  output logic [8:0]   dec_use,
  output logic [8:0]   table_swap,
  output logic         scan_pt_valid,
  output logic [31:0]  scan_pt);

  localparam int PINS = 9;
  localparam int RETURN_WORDS = 4;                     // decision to rx_dec on the bench
  localparam logic [1:0] MAJ = 2'd0, PRBS = 2'd2;
  localparam logic [2:0] ALT = 3'd3, PRBS_REDUCED = 3'd5;
  localparam logic [1:0] TRIAL = 2'd0, SEARCH = 2'd1, PROBE_LOW = 2'd2, PROBE_HIGH = 2'd3;

  // WORD PARITY
  // Reset leaves it odd, so word 0 (the cycle after the first edge out of reset) is even.
  logic parity;
  always_ff @(posedge clk)
    if (!rst_n) parity <= 1'b1;
    else parity <= !parity;

  // REGISTERS
  logic        train, scan_request, track_enable, prbs_mode, dbi_enable;
  logic [6:0]  start_delay;
  logic [3:0]  quarter_ui;
  logic [4:0]  quarter;
  logic [7:0]  floor_num, interval;
  logic [5:0]  settle;
  logic [3:0]  register_pin, seq_step, track_step, seq_pin;
  logic [2:0]  register_field;
  logic        register_write, training, tracking, busy;
  logic        any_failed, warning_seen;
  logic [7:0]  failure_code;
  logic [3:0]  failure_pin;
  logic [8:0]  failed_pins, prbs_error;
  logic        solver_busy, solver_done, track_write_table;
  logic [55:0] record;

  // the swap count follows the table write a cycle late
  logic swap_q;
  always_ff @(posedge clk)
    if (!rst_n) swap_q <= 1'b0;
    else swap_q <= track_write_table;

  regs #(.RETURN_WORDS(RETURN_WORDS)) registers (
    .clk, .rst_n, .reg_addr, .reg_wdata(reg_wdata[7:0]), .reg_we, .reg_rdata,
    .train, .scan_request, .track_enable, .prbs_mode, .dbi_enable,
    .start_delay, .quarter_ui, .floor_num, .interval, .settle,
    .trained, .fail, .starved, .busy,
    .step(training ? seq_step : tracking ? track_step : 4'd0),
    .warning(warning_seen), .fail_code(failure_code), .fail_pin(failure_pin),
    .failed_pins, .quarter,
    .solver_busy, .solver_done, .tracking, .swap(swap_q), .prbs_error,
    .read_pin(register_pin), .record,
    .pin_write(register_write), .pin_field(register_field));

  // ENGINE
  logic        engine_start, engine_done, align_found, engine_vref, engine_jump;
  logic [1:0]  engine_kind, engine_length;
  logic [2:0]  engine_pattern, engine_step;
  logic [3:0]  engine_arg, align_latency;
  logic [8:0]  engine_pins, engine_direct, unit_pins, applying, pass_e, pass_o, majority, majority_o;
  logic [8:0]  check_e, check_o, use_word, direct_pins, quiet_pins;
  logic        engage, test_on, windowed;
  logic [6:0]  idle_left;
  logic [23:0] codes_even, codes_odd;
  logic [62:0] data_vref_e;
  logic [6:0]  trial_vref_e;
  logic [35:0] latencies;
  logic [215:0] tables;
  logic [1:0]  live_mode;
  logic        probe_mode;

  // units that drive the engine, one at a time
  logic        scan_engage, scan_point, scan_vref, scan_trial_vref;
  logic [1:0]  scan_kind, scan_length;
  logic [2:0]  scan_pattern;
  logic [8:0]  scan_point_pins, scan_direct, scan_unit;
  logic        cursor_engage, cursor_point, cursor_jump;
  logic [1:0]  cursor_kind;
  logic [2:0]  cursor_pattern, cursor_step;
  logic [3:0]  cursor_arg;
  logic [8:0]  cursor_point_pins, cursor_unit;
  logic [5:0]  phase_offset;
  logic        probe_engage, probe_point, probe_high, probe_ui;
  logic [8:0]  latency_odd;
  logic [8:0]  tracked, following, nudge_up, nudge_down, at_top, at_bottom;
  logic        write_trial;
  logic        vref_moved;
  logic [2:0]  vref_move;

  always_comb begin
    engine_start = cursor_point || scan_point || probe_point;
    engine_kind = PRBS;
    engine_pattern = PRBS_REDUCED;
    engine_arg = '0;
    engine_pins = following;
    engine_direct = '0;
    engine_length = 2'd0;
    engine_vref = 1'b0;
    engine_jump = 1'b0;
    engine_step = '0;
    unit_pins = '0;
    live_mode = TRIAL;
    if (cursor_engage) begin
      engine_kind = cursor_kind;
      engine_pattern = cursor_pattern;
      engine_arg = cursor_arg;
      engine_pins = cursor_point_pins;
      engine_direct = cursor_point_pins;
      engine_jump = cursor_jump;
      engine_step = cursor_step;
      unit_pins = cursor_unit;
      live_mode = SEARCH;
    end else if (scan_engage) begin
      engine_kind = scan_kind;
      engine_pattern = scan_pattern;
      engine_pins = scan_point_pins;
      engine_direct = scan_direct;
      engine_length = scan_length;
      engine_vref = scan_vref;
      unit_pins = scan_unit;
    end else if (probe_engage) begin
      unit_pins = following;
      live_mode = probe_high ? PROBE_HIGH : PROBE_LOW;
      if (probe_ui) begin
        engine_kind = MAJ;
        engine_pattern = ALT;
        engine_direct = following;
      end
    end
  end

  assign engage = cursor_engage || scan_engage || probe_engage;

  // registered beside the pin bank's selects
  always_ff @(posedge clk)
    if (!rst_n) probe_mode <= 1'b0;
    else probe_mode <= live_mode[1];

  logic engine_abort, seq_abort, track_abort;
  assign engine_abort = seq_abort || track_abort || train;

  // The point command reaches the engine a cycle after the unit issues it, which keeps the
  // units' decode out of the engine's counters. An abort drops a command in flight.
  logic        start_q, vref_q, jump_q;
  logic [1:0]  kind_q, length_q;
  logic [2:0]  pattern_q, step_q;
  logic [3:0]  arg_q;
  logic [8:0]  pins_q, direct_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      start_q <= 1'b0;
      kind_q <= '0;
      pattern_q <= '0;
      arg_q <= '0;
      pins_q <= '0;
      direct_q <= '0;
      length_q <= '0;
      vref_q <= 1'b0;
      jump_q <= 1'b0;
      step_q <= '0;
    end else begin
      start_q <= engine_start && !engine_abort;
      kind_q <= engine_kind;
      pattern_q <= engine_pattern;
      arg_q <= engine_arg;
      pins_q <= engine_pins;
      direct_q <= engine_direct;
      length_q <= engine_length;
      vref_q <= engine_vref;
      jump_q <= engine_jump;
      step_q <= engine_step;
    end

  probe #(.RETURN_WORDS(RETURN_WORDS)) engine (
    .clk, .rst_n, .abort(engine_abort),
    .start(start_q), .kind_in(kind_q), .pattern_in(pattern_q), .arg_in(arg_q),
    .pins_in(pins_q), .direct_in(direct_q), .length_in(length_q), .vref_in(vref_q), .jump_in(jump_q),
    .step_in(step_q), .engage, .unit_pins, .trial_write(write_trial), .trial_vref(scan_trial_vref),
    .sel(seq_pin), .latencies, .trial_vref_e, .probe_mode, .data_vref_e, .dec(rx_dec),
    .err_e(check_e), .err_o(check_o), .windowed, .grant(idle_grant), .idle_left, .settle, .vref_moved, .vref_move,
    .rx_parity(parity), .applying, .test_on, .direct(direct_pins), .quiet(quiet_pins),
    .codes_even, .codes_odd, .use_word, .done(engine_done), .pass_e, .pass_o,
    .majority, .majority_o, .align_found, .align_latency);

  // SCAN UNIT
  logic        scan_start, scan_ready, scan_held, scan_done, scan_pause, scan_resume, scan_cancel;
  logic        scan_reach_width, align_here;
  logic [2:0]  scan_mode;
  logic [6:0]  scan_reach;
  logic [8:0]  scan_pins, scan_failed, scan_moved, scan_clipped, low_failed, high_failed;
  logic [3:0]  scan_reason, scan_read_pin, scan_write_pin, trial_pin, scan_latency;
  logic [6:0]  low_edge, high_edge, scan_delay, scan_vref_e, scan_vref_o, scan_width;
  logic [6:0]  trial_delay, trial_vref_e_in, trial_vref_o;
  logic        low_clipped, high_clipped;
  logic        scan_write_delay, scan_write_vref, scan_write_width, scan_write_latency;
  logic [26:0] unit_record;

  margin_scan scan (
    .clk, .rst_n, .abort(engine_abort), .cancel(scan_cancel),
    .start(scan_start), .mode_in(scan_mode), .pins_in(scan_pins), .step_in(quarter), .reach_in(scan_reach),
    .reach_width(scan_reach_width), .from_probe(tracking), .end_on_clip(tracking), .probe_low_failed(low_failed),
    .probe_high_failed(high_failed), .start_delay, .align_here, .sel(seq_pin),
    .pause(scan_pause), .resume(scan_resume), .ready(scan_ready), .held(scan_held), .done(scan_done),
    .failed_pins(scan_failed), .reason(scan_reason), .moved_pins(scan_moved), .clipped_pins(scan_clipped),
    .low_edge, .high_edge, .low_clipped, .high_clipped,
    .point_start(scan_point), .point_kind(scan_kind), .point_pattern(scan_pattern), .point_pins(scan_point_pins),
    .point_direct(scan_direct), .point_length(scan_length), .point_vref(scan_vref), .engage(scan_engage),
    .unit_pins(scan_unit), .trial_vref(scan_trial_vref),
    .point_done(engine_done), .pass_e, .pass_o, .majority, .majority_o, .align_found, .align_latency,
    .read_pin(scan_read_pin), .read_record(unit_record),
    .write_trial, .trial_pin, .trial_delay, .trial_vref_e(trial_vref_e_in), .trial_vref_o,
    .write_pin(scan_write_pin), .write_delay(scan_write_delay), .write_vref(scan_write_vref),
    .write_width(scan_write_width), .write_latency(scan_write_latency), .delay_out(scan_delay),
    .vref_e_out(scan_vref_e), .vref_o_out(scan_vref_o), .width_out(scan_width), .latency_out(scan_latency),
    .point_valid(scan_pt_valid), .point(scan_pt));

  // CODE LEVELS AND CURSORS
  logic        measure_start, measure_resume, measure_busy, measure_holding, measure_done, on_cursors;
  logic        cursor_warning, load_start, loaded;
  logic [8:0]  measure_failed, search_write;
  logic [7:0]  measure_code;
  logic [3:0]  measure_pin, solve_pin;
  logic [95:0] cursors, levels;
  logic [6:0]  vref_mid;
  logic [6:0]  search_vref_e;
  logic [8:0]  track_measure_pins;
  logic        seq_measure, seq_load, track_measure, track_load;

  assign measure_start = seq_measure || track_measure;
  assign load_start = seq_load || track_load;
  cursor_est estimate (
    .clk, .rst_n, .abort(seq_abort || train), .suspend(track_abort),
    .start(measure_start), .warm(tracking), .pins_in(training ? 9'd1 << seq_pin : track_measure_pins),
    .single(tracking), .resume(measure_resume), .quarter, .latencies,
    .busy(measure_busy), .holding(measure_holding), .done(measure_done), .failed_pins(measure_failed),
    .fail_code(measure_code), .fail_pin(measure_pin), .warning(cursor_warning), .on_cursors,
    .load(load_start), .loaded, .cursors, .levels, .vref_mid,
    .point_start(cursor_point), .point_kind(cursor_kind), .point_pattern(cursor_pattern),
    .point_arg(cursor_arg), .point_pins(cursor_point_pins), .point_jump(cursor_jump), .point_step(cursor_step),
    .engage(cursor_engage), .unit_pins(cursor_unit), .phase_offset,
    .point_done(engine_done), .majority, .trial_vref_e, .search_write, .search_vref_e);

  // POWER-UP
  logic        seq_scan_start, seq_solve_start, init_pins, seq_write_table, seq_set_delay, seq_set_vref;
  logic        seq_failed, seq_reach_width, seq_timer_clear;
  logic [2:0]  seq_scan_mode;
  logic [6:0]  seq_reach, seq_delay_value;
  logic [7:0]  seq_fail_code;
  logic [19:0] timer;

  // two counters, so that no carry ripples through all twenty bits in a cycle
  always_ff @(posedge clk)
    if (!rst_n || seq_timer_clear) timer <= '0;
    else if (training && timer != 20'hfffff) begin
      timer[11:0] <= timer[11:0] + 12'd1;
      if (timer[11:0] == 12'hfff) timer[19:12] <= timer[19:12] + 8'd1;
    end

  seq sequencer (
    .clk, .rst_n, .train, .quarter_ui,
    .active(training), .trained, .step(seq_step), .pin(seq_pin), .quarter, .abort(seq_abort),
    .timer(timer[19:12]), .timer_clear(seq_timer_clear),
    .scan_start(seq_scan_start), .scan_mode(seq_scan_mode), .scan_reach(seq_reach),
    .scan_reach_width(seq_reach_width), .align_here,
    .scan_done, .scan_failed(scan_failed != 9'd0), .scan_reason, .low_edge, .high_edge, .low_clipped,
    .high_clipped, .scan_moved(scan_moved != 9'd0),
    .measure_start(seq_measure), .measure_done, .measure_failed(measure_failed != 9'd0), .measure_code,
    .on_cursors, .load_start(seq_load), .loaded, .solve_start(seq_solve_start), .solve_done(solver_done),
    .init_pins, .write_table(seq_write_table), .set_delay(seq_set_delay), .set_vref(seq_set_vref),
    .delay_value(seq_delay_value), .failed(seq_failed), .fail_code(seq_fail_code));

  // TRACKING
  logic        track_scan_start, track_solve_start, track_active, track_failed;
  logic [2:0]  track_scan_mode;
  logic [8:0]  track_scan_pins;
  logic [7:0]  track_fail_code;
  logic [3:0]  track_fail_pin;
  logic [23:0] solved_table, pin_table;

  // registered to keep trained and the failure record out of the engine's paths
  always_ff @(posedge clk)
    if (!rst_n) tracked <= '0;
    else tracked <= trained ? ~failed_pins : 9'd0;

  always_comb
    for (int p = 0; p < PINS; p++) latency_odd[p] = latencies[4 * p];

  tracker track (
    .clk, .rst_n, .enable(track_enable && trained && !training && !prbs_mode), .scan_request,
    .idle_grant, .interval, .tracked,
    .active(track_active), .idle_left, .starved, .step(track_step), .abort(track_abort), .following,
    .probe_engage, .probe_start(probe_point), .probe_high, .probe_ui, .point_done(engine_done), .pass_e, .pass_o,
    .majority, .majority_o, .latency_odd,
    .low_failed, .high_failed, .nudge_up, .nudge_down, .at_top, .at_bottom,
    .scan_start(track_scan_start), .scan_mode(track_scan_mode), .scan_pins(track_scan_pins), .scan_pause,
    .scan_resume, .scan_cancel, .scan_ready, .scan_held, .scan_done, .scan_failed, .scan_reason, .scan_clipped,
    .measure_start(track_measure), .measure_pins(track_measure_pins), .measure_resume, .measure_busy, .measure_holding, .measure_done,
    .measure_failed, .measure_code, .measure_pin, .load_start(track_load), .solve_pin, .loaded,
    .solve_start(track_solve_start), .solve_done(solver_done), .pin_table,
    .new_table(solved_table), .write_table(track_write_table),
    .failed(track_failed), .fail_code(track_fail_code), .fail_pin(track_fail_pin));

  assign tracking = track_active && !training;
  assign busy = training || tracking;
  assign scan_start = seq_scan_start || track_scan_start;
  assign scan_mode = training ? seq_scan_mode : track_scan_mode;
  assign scan_pins = training ? 9'd1 << seq_pin : track_scan_pins;
  assign scan_reach = training ? seq_reach : 7'd2;
  assign scan_reach_width = !training || seq_reach_width;

  // Outside training the line is the logic's only in granted slots.
  always_ff @(posedge clk)
    if (!rst_n) windowed <= 1'b1;
    else windowed <= !training && !train;

  // SOLVER
  logic [3:0] table_pin;
  assign table_pin = training ? seq_pin : solve_pin;

  always_comb begin
    pin_table = '0;
    for (int p = 0; p < PINS; p++) pin_table = pin_table | ({24{table_pin == 4'(p)}} & tables[24 * p +: 24]);
  end

  // A solved table reaches the pin bank a cycle after the solver is done, which keeps the
  // pin decode and the compare with the table in use out of the bank's write enables.
  logic        table_write_q;
  logic [3:0]  table_pin_q;
  logic [23:0] table_in_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      table_write_q <= 1'b0;
      table_pin_q <= '0;
      table_in_q <= '0;
    end else begin
      table_write_q <= seq_write_table || track_write_table;
      table_pin_q <= table_pin;
      table_in_q <= solved_table;
    end

  ds_solver solver (
    .clk, .rst_n, .start(seq_solve_start || track_solve_start), .warm(!training), .cursors, .levels,
    .init_table(pin_table), .floor_num, .busy(solver_busy), .done(solver_done), .table_out(solved_table));

  // FAILURES
  // The first failure is kept with its pin; a pin that fails in power-up is marked and
  // left out of tracking.
  always_ff @(posedge clk)
    if (!rst_n || train) begin
      any_failed <= 1'b0;
      failure_code <= '0;
      failure_pin <= '0;
      failed_pins <= '0;
      warning_seen <= 1'b0;
    end else begin
      if ((seq_failed || track_failed) && !any_failed) begin
        any_failed <= 1'b1;
        failure_code <= seq_failed ? seq_fail_code : track_fail_code;
        failure_pin <= seq_failed ? seq_pin : track_fail_pin;
      end
      if (seq_failed) failed_pins[seq_pin] <= 1'b1;
      if (cursor_warning) warning_seen <= 1'b1;
    end

  assign fail = any_failed;

  // PIN BANK
  // In tracking a new data code is shown only between the fourth word of a slot and
  // SETTLE + 4 words before its end, so the DAC settles before user data.
  logic show_data;
  always_ff @(posedge clk)
    if (!rst_n) show_data <= 1'b1;
    else show_data <= !tracking || (idle_left <= 7'd61 && idle_left > {1'b0, settle} + 7'd5);

  // Register writes reach the bank only while no sequencer runs.
  // They are registered first, because the port's inputs arrive late in the cycle.
  logic         host_write, unused_write_bit;
  logic [3:0]   host_pin;
  logic [2:0]   host_field;
  logic [14:0]  host_data;

  always_ff @(posedge clk)
    if (!rst_n) begin
      host_write <= 1'b0;
      host_pin <= '0;
      host_field <= '0;
      host_data <= '0;
    end else begin
      host_write <= register_write && !busy;
      host_pin <= register_pin;
      host_field <= register_field;
      host_data <= reg_wdata[14:0];
    end
  assign unused_write_bit = reg_wdata[15];

  pin_bank bank (
    .clk, .rst_n, .init(init_pins), .start_delay, .applying, .show(show_data), .live_mode, .phase_offset,
    .nudge_up, .nudge_down,
    .at_top, .at_bottom,
    .host_write, .host_pin, .host_field, .host_data,
    .write_pin(seq_set_delay || seq_set_vref ? seq_pin : scan_write_pin),
    .write_delay(scan_write_delay || seq_set_delay), .write_vref(scan_write_vref || seq_set_vref),
    .write_width(scan_write_width), .write_latency(scan_write_latency),
    .delay_in(seq_set_delay ? seq_delay_value : scan_delay),
    .vref_e_in(seq_set_vref ? vref_mid : scan_vref_e), .vref_o_in(seq_set_vref ? vref_mid : scan_vref_o),
    .width_in(scan_width), .latency_in(scan_latency),
    .write_table(table_write_q), .table_pin(table_pin_q), .table_in(table_in_q),
    .write_trial, .trial_pin, .trial_delay_in(trial_delay), .trial_vref_e_in, .trial_vref_o_in(trial_vref_o),
    .search_write, .search_vref_e,
    .delay(rx_delay), .vref_e(rx_vref_e), .vref_o(rx_vref_o), .tables, .latencies,
    .trial_vref_e, .data_vref_e, .vref_moved, .vref_move,
    .read_pin(register_pin), .record, .unit_pin(scan_read_pin), .unit_record);

  // DATA PATH
  // While the logic holds the line, pins of the point carry the engine's codes or their
  // own PRBS through their table, and the others their own PRBS, or nothing under levels,
  // pulses and alignment patterns. Bits reach phy_code two words after the line source,
  // direct codes one word after the engine makes them.
  logic        line_test, prbs_check;
  logic [63:0] dq_bits;
  logic [7:0]  dbi_bits;
  logic        user_word, first_seen;
  logic [11:0] direct_even, direct_odd;
  logic [8:0]  table_new;

  // The line source switches a cycle after the logic asks. Each pin's direct flag is
  // registered as well, so direct codes reach phy_code two words after the line source
  // switches, as bits do.
  always_ff @(posedge clk)
    if (!rst_n) line_test <= 1'b0;
    else line_test <= training || (tracking && test_on);
  assign prbs_check = prbs_mode && !training;

  dbi_enc dbi (.clk, .rst_n, .enable(dbi_enable && !prbs_mode), .data(user_data), .dq_bits, .dbi_bits);

  // user flag beside its word out of the encoder
  always_ff @(posedge clk)
    if (!rst_n) user_word <= 1'b0;
    else user_word <= user_valid && !prbs_mode && !training;

  // a table written at a clk edge is new through the cycle after it
  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++)
      if (!rst_n) table_new[p] <= 1'b0;
      else table_new[p] <= table_write_q && table_pin_q == 4'(p);

  // The look-up takes a first half-word while the copy of gear84's phase is high. It
  // loads on every clk2x edge, in reset too, so it needs no reset.
  always_ff @(posedge clk2x) first_seen <= pins[0].half_first;
  assign direct_even = first_seen ? codes_even[11:0] : codes_even[23:12];
  assign direct_odd = first_seen ? codes_odd[11:0] : codes_odd[23:12];

  for (genvar p = 0; p < PINS; p++) begin : pins
    logic [7:0] traffic, prbs_bits, line_bits;
    logic [3:0] half_bits;
    logic       half_user, half_first, err_e, err_o, code_user, direct;
    logic [11:0] direct_codes;

    for (genvar u = 0; u < 8; u++) begin : slots
      if (p < 8) begin : dq
        assign traffic[u] = dq_bits[8 * u + p];
      end else begin : inversion
        assign traffic[u] = dbi_bits[u];
      end
    end

    prbs #(.SEED(7'(7'h11 * (p + 1) + 7'h1))) generator (
      .clk, .rst_n, .enable(1'b1), .tx_bits(prbs_bits), .rx_bits(rx_dec[8 * p +: 8]), .err_e, .err_o);

    assign check_e[p] = err_e;
    assign check_o[p] = err_o;
    assign line_bits = line_test && quiet_pins[p] ? 8'd0 : line_test || prbs_mode ? prbs_bits : traffic;
    assign prbs_error[p] = prbs_check && (err_e || err_o);
    assign dec_use[p] = use_word[p] || prbs_check;

    always_ff @(posedge clk)
      if (!rst_n) direct <= 1'b0;
      else direct <= line_test && direct_pins[p];

    // odd pins take the copy whose pulses sit a word later
    if (p % 2 == 1) begin : odd
      assign direct_codes = direct_odd;
    end else begin : even
      assign direct_codes = direct_even;
    end

    gear84 gear (.clk, .clk2x, .rst_n, .bits(line_bits), .user(user_word), .half_bits, .half_user, .half_first);

    ramdac lookup (
      .clk2x, .rst_n, .bits(half_bits), .first(half_first), .user(half_user),
      .table_free(tables[24 * p +: 24]), .table_new(table_new[p]),
      .direct, .direct_codes,
      .codes(phy_code[12 * p +: 12]), .code_user, .swap(table_swap[p]));

    if (p == 0) begin : user_out
      assign phy_user = code_user;
    end else begin : user_spare
      logic unused_code_user;
      assign unused_code_user = code_user;
    end
  end

endmodule
