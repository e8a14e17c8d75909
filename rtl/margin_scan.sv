// Edge searches of one pin at a time on the shared engine: alignment, the UI of a 1010 pattern, and 1-D and 2-D margin scans.
module margin_scan (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,                          // stop now; a scan in progress is voided
  input  logic        cancel,                         // void a held scan

  // OPERATION
  input  logic        start,
  input  logic [2:0]  mode_in,
  input  logic [8:0]  pins_in,                        // one pin
  input  logic [4:0]  step_in,                        // delay codes of a step out, and of the alignment
  input  logic [6:0]  reach_in,                       // first step out, plus half the pin's width when asked
  input  logic        reach_width,
  input  logic        from_probe,                     // 1-D: start each edge from the pin's last probe
  input  logic        end_on_clip,                    // tracking: clipped only when the centre is held at a range end
  input  logic [8:0]  probe_low_failed,
  input  logic [8:0]  probe_high_failed,
  input  logic [6:0]  start_delay,                    // alignment from this code, or from the data code
  input  logic        align_here,
  input  logic [3:0]  sel,
  input  logic        pause,                          // hold after the update of the next point
  input  logic        resume,
  output logic        ready,
  output logic        held,
  output logic        done,

  // RESULTS
  output logic [8:0]  failed_pins,
  output logic [3:0]  reason,
  output logic [8:0]  moved_pins,
  output logic [8:0]  clipped_pins,                   // a delay edge at a range end (end_on_clip: the centre held there)
  output logic [6:0]  low_edge,
  output logic [6:0]  high_edge,
  output logic        low_clipped,
  output logic        high_clipped,

  // ENGINE
  output logic        point_start,
  output logic [1:0]  point_kind,
  output logic [2:0]  point_pattern,
  output logic [8:0]  point_pins,
  output logic [8:0]  point_direct,
  output logic [1:0]  point_length,
  output logic        point_vref,
  output logic        engage,
  output logic [8:0]  unit_pins,
  output logic        trial_vref,
  input  logic        point_done,
  input  logic [8:0]  pass_e,
  input  logic [8:0]  pass_o,
  input  logic [8:0]  majority,
  input  logic [8:0]  majority_o,
  input  logic        align_found,
  input  logic [3:0]  align_latency,

  // PIN BANK
  output logic [3:0]  read_pin,
  input  logic [26:0] read_record,                    // {half width, vref_o, vref_e, delay}, data codes
  output logic        write_trial,
  output logic [3:0]  trial_pin,
  output logic [6:0]  trial_delay,
  output logic [6:0]  trial_vref_e,
  output logic [6:0]  trial_vref_o,
  output logic [3:0]  write_pin,
  output logic        write_delay,
  output logic        write_vref,
  output logic        write_width,
  output logic        write_latency,
  output logic [6:0]  delay_out,
  output logic [6:0]  vref_e_out,
  output logic [6:0]  vref_o_out,
  output logic [6:0]  width_out,
  output logic [3:0]  latency_out,

  // SCAN POINTS
  output logic        point_valid,
  output logic [31:0] point);

  localparam logic [2:0] ALIGN_MODE = 3'd0, UI_MODE = 3'd1, LINE_MODE = 3'd2, FULL_MODE = 3'd3;
  localparam logic [1:0] MAJ = 2'd0, PRBS = 2'd2, ALIGN = 2'd3;
  localparam logic [2:0] SQUARE = 3'd2, ALT = 3'd3, PRBS_REDUCED = 3'd5;
  localparam logic [3:0] NO_LOCK = 4'h1, UNSTABLE = 4'h2, CLIPPED = 4'h3;

  // RING ENTRY OF A PIN
  // Four searchers of 17 bits, {clipped, finished, tested, outer, inner}: 0 and 1 the low
  // and high edge of the delay axis or of slicer E's VREF, 2 and 3 slicer O's.
  localparam int PART = 0, STAGE = 1, AXIS = 3, REDUCED = 4, RESTARTS = 5, REPEAT = 7, TURN = 9,
                 FIRST = 10, REFERENCE = 11, PENDING = 12, RETRIED = 13, SEARCHERS = 14;
  localparam int SEARCHER = 17, TESTED = 14, FINISHED = 15, CLIPPED_FLAG = 16;
  localparam int ENTRY = SEARCHERS + 4 * SEARCHER;
  localparam logic [1:0] CENTRE = 2'd0, SEARCH = 2'd1, REPEATS = 2'd2, ENDED = 2'd3;

  function automatic logic [6:0] inner_of(input logic [ENTRY-1:0] s, input int i);
    return s[SEARCHERS + SEARCHER * i +: 7];
  endfunction

  function automatic logic [6:0] outer_of(input logic [ENTRY-1:0] s, input int i);
    return s[SEARCHERS + SEARCHER * i + 7 +: 7];
  endfunction

  function automatic logic [3:0] flags(input logic [ENTRY-1:0] s, input int which);
    logic [3:0] f;
    for (int i = 0; i < 4; i++) f[i] = s[SEARCHERS + SEARCHER * i + which];
    return f;
  endfunction

  function automatic logic [3:0] index_of(input logic [8:0] one_hot);
    logic [3:0] n;
    n = '0;
    for (int p = 8; p >= 0; p--) if (one_hot[p]) n = 4'(p);
    return n;
  endfunction

  function automatic logic [6:0] middle(input logic [6:0] a, input logic [6:0] b);
    return 7'(({1'b0, a} + {1'b0, b}) >> 1);
  endfunction

  // a is b + 1 when a ^ b is a mask of the low bits whose top bit alone is set in a. No
  // carry chain, which the platform would map to full-adder cells.
  function automatic logic one_above(input logic [6:0] a, input logic [6:0] b);
    logic [6:0] x;
    logic       mask;
    x = a ^ b;
    mask = x[0];
    for (int i = 1; i < 7; i++) mask = mask && (!x[i] || x[i - 1]);
    return mask && (a & x) == (x & ~(x >> 1));
  endfunction

  // a and b at most one code apart
  function automatic logic adjacent(input logic [6:0] a, input logic [6:0] b);
    return a == b || one_above(a, b) || one_above(b, a);
  endfunction

  // base moved by up or down, held at the range ends; both sums are formed and up picks
  // one, which keeps it off the carry chains
  function automatic logic [7:0] moved_code(input logic [6:0] base, input logic up, input logic [7:0] by);
    logic [8:0] above, below;
    logic       over, under;
    above = {2'b0, base} + {1'b0, by};
    below = {2'b0, base} - {1'b0, by};
    over = above[8] || above[7];
    under = below[8] || below[7];
    if (up) return {over, over ? 7'h7f : above[6:0]};
    return {under, under ? 7'h00 : below[6:0]};
  endfunction

  // every searcher of an axis at the centre, untested
  function automatic logic [ENTRY-1:0] start_axis(input logic [ENTRY-1:0] s, input logic vref_axis,
                                                  input logic [20:0] d);
    logic [ENTRY-1:0] n;
    n = s;
    n[STAGE +: 2] = SEARCH;
    n[AXIS] = vref_axis;
    n[TURN] = 1'b0;
    n[FIRST] = 1'b1;
    for (int i = 0; i < 4; i++) begin
      logic [6:0] centre;
      centre = !vref_axis ? d[6:0] : i < 2 ? d[13:7] : d[20:14];
      n[SEARCHERS + SEARCHER * i +: SEARCHER] = {1'b0, !vref_axis && i >= 2, 1'b0, centre, centre};
    end
    return n;
  endfunction

  // OPERATION STATE
  localparam logic [2:0] IDLE = 3'd0, ALIGNING = 3'd1, PASS = 3'd2, POINT = 3'd3, HOLD = 3'd4, FINISH = 3'd5,
                         UI_CHECK = 3'd6;
  localparam logic [1:0] INIT = 2'd0, UPDATE = 2'd1, TRIALS = 2'd2, VOID = 2'd3;
  logic [2:0] state;
  logic [2:0] mode;
  logic [8:0] pins;
  logic [4:0] step;
  logic [6:0] reach;
  logic       use_width, seeded;
  logic [1:0] pass_kind;
  logic [3:0] pin;
  logic [1:0] pass_pin;                               // 0 the pin in stages A to C, 1 its trial, 2 the end
  logic       pass_b, pass_c, prefetch, prefetched;
  logic       pause_wanted, issued;
  logic [5:0] scan_id;
  logic       recording;

  assign recording = mode == LINE_MODE || mode == FULL_MODE;
  assign unit_pins = pins;
  assign ready = state == IDLE;
  assign held = state == HOLD;

  // SCAN STATE
  // Stage C commits the pin's new state, and the next pass stage writes its trial from it.
  logic [ENTRY-1:0] entry;
  logic [ENTRY-1:0] head, tail, updated, tail_marked;
  assign head = entry;
  assign tail = entry;

  // DATA CODES
  // Read a cycle ahead: data is the pin's in stages A to C, last the codes its trial is
  // made from, with a VREF centre found in its update.
  logic [26:0] data;
  logic [7:0]  reach_now;                             // of the pin in data
  assign reach_now = {1'b0, reach} + (use_width ? {2'b0, data[26:21]} : 8'd0);
  logic [20:0] last;
  logic [7:0]  reach_last;                            // first step out of the trial's pin, with half its width
  logic [7:0]  data_high, data_low;                   // data delay plus and less two codes
  logic        last_vref;
  logic        late;                                  // the trial of the tail, not of the head
  logic        in_pass, trial_stage, write_stage, stage_b, commit;
  logic [3:0]  written_pin;

  // The pass waits a cycle after the prefetch, in which the head's trial is chosen from
  // its data codes.
  always_ff @(posedge clk)
    if (!rst_n) prefetched <= 1'b0;
    else prefetched <= prefetch;

  assign in_pass = state == PASS && !prefetch && !prefetched;
  assign trial_stage = in_pass && pass_b && pass_pin != 2'd0;
  assign write_stage = in_pass && pass_c && pass_pin != 2'd0;
  assign stage_b = in_pass && pass_b && pass_pin == 2'd0;
  assign commit = in_pass && pass_c && pass_pin == 2'd0;
  assign written_pin = pin;

  always_ff @(posedge clk)
    if (!rst_n) late <= 1'b0;
    else late <= in_pass && !pass_b && !pass_c;

  // TRIAL OF A STATE
  // One circuit gives the point a pin answered (stage A, at the head) and the next point
  // of the pin updated a stage before (stage B, at the tail). It is split over two cycles
  // to meet the clock at the slow corner. The cycle before picks the side, its two
  // searchers and the step out from the state the trial will see. The trial's own cycle
  // does the sums.
  logic [SEARCHER-1:0] chosen [2];                    // searchers of the side, slicer E then O
  logic [1:0]          chosen_stage;
  logic                chosen_live, chosen_axis, chosen_side, chosen_outside;
  logic [7:0]          chosen_step;                   // step out of an untested delay edge

  always_ff @(posedge clk) begin
    logic [ENTRY-1:0] s;
    logic [3:0]       finished;
    logic             side, before_tail;
    before_tail = in_pass && !pass_b && !pass_c;
    s = before_tail ? tail : head;
    finished = flags(s, FINISHED);
    side = 1'b0;
    if (s[PART] && s[STAGE +: 2] == SEARCH)
      side = finished[{1'b0, s[TURN]}] && (!s[AXIS] || finished[{1'b1, s[TURN]}]) ? !s[TURN] : s[TURN];
    else if (s[PART] && s[STAGE +: 2] == REPEATS) side = s[REPEAT];
    for (int k = 0; k < 2; k++) chosen[k] <= s[SEARCHERS + SEARCHER * (2 * k + int'(side)) +: SEARCHER];
    chosen_stage <= s[STAGE +: 2];
    chosen_live <= s[PART];
    chosen_axis <= s[AXIS];
    chosen_step <= !s[FIRST] ? {3'd0, step} : before_tail ? reach_last : reach_now;
    chosen_side <= side;
    chosen_outside <= s[REPEAT + 1];
  end

  logic [20:0] trial_data;
  logic [6:0]  code_delay, code_vref_e, code_vref_o;
  logic        has_point, code_saturated, code_side;
  logic [1:0]  busy_searchers, skip;

  assign trial_data = late ? last : data[20:0];

  always_comb begin
    logic [6:0] inner [2], outer [2], t [2];
    logic [7:0] stepped;
    // every temporary set on every path, so that synthesis keeps no loop through them
    stepped = '0;
    for (int k = 0; k < 2; k++) begin
      inner[k] = chosen[k][6:0];
      outer[k] = chosen[k][13:7];
      t[k] = trial_data[6:0];
    end
    code_delay = trial_data[6:0];
    code_vref_e = trial_data[13:7];
    code_vref_o = trial_data[20:14];
    has_point = 1'b0;
    code_saturated = 1'b0;
    busy_searchers = 2'b00;
    skip = 2'b11;
    if (chosen_live)
      case (chosen_stage)
        CENTRE: has_point = 1'b1;

        SEARCH: begin
          for (int k = 0; k < 2; k++) begin
            busy_searchers[k] = !chosen[k][FINISHED] && (chosen_axis || k == 0);
            t[k] = chosen[k][TESTED] ? middle(inner[k], outer[k]) : {7{chosen_side}};
          end
          if (!chosen_axis && !chosen[0][TESTED]) begin
            stepped = moved_code(outer[0], chosen_side, chosen_step);
            t[0] = stepped[6:0];
            code_saturated = stepped[7];
          end
          if (!chosen_axis) code_delay = t[0];
          else begin
            if (busy_searchers[0]) code_vref_e = t[0];
            if (busy_searchers[1]) code_vref_o = t[1];
          end
          has_point = busy_searchers != 2'b00;
        end

        // The last bracket of each edge again, two codes further in (must pass) and two
        // further out (must fail); a repeat beyond the range or at a clipped edge is skipped.
        REPEATS: begin
          for (int k = 0; k < 2; k++) begin
            stepped = moved_code(chosen_outside ? outer[k] : inner[k], chosen_side == chosen_outside, 8'd2);
            t[k] = stepped[6:0];
            skip[k] = chosen[k][CLIPPED_FLAG] || stepped[7] || (k == 1 && !chosen_axis);
          end
          if (!chosen_axis) begin
            if (!skip[0]) code_delay = t[0];
          end else begin
            if (!skip[0]) code_vref_e = t[0];
            if (!skip[1]) code_vref_o = t[1];
          end
          has_point = skip != 2'b11;
        end

        default: ;
      endcase
    code_side = chosen_side;
  end

  // THE POINT A PIN ANSWERED, from its stage A
  logic [6:0] answered_delay, answered_vref_e, answered_vref_o;
  logic       answered_side, answered_saturated;
  logic [1:0] answered_busy, answered_skip;

  always_ff @(posedge clk)
    if (in_pass && !pass_b && !pass_c) begin
      answered_delay <= code_delay;
      answered_vref_e <= code_vref_e;
      answered_vref_o <= code_vref_o;
      answered_side <= code_side;
      answered_saturated <= code_saturated;
      answered_busy <= busy_searchers;
      answered_skip <= skip;
    end

  // NEXT STATE OF THE PIN IN STAGE B
  logic       pin_pass_e, pin_pass_o, pin_majority, in_scan;
  logic       record_e, record_o;
  logic       restarted, failed_now, vref_found;
  logic [6:0] found_vref_e, found_vref_o, centre_new, width_new;
  logic       centre_at_end;
  logic [3:0] fail_reason;

  // A pin's verdicts are taken in stage A; the engine holds them through the pass.
  logic pin_majority_o, verdict_e;

  always_ff @(posedge clk)
    if (in_pass && !pass_b && !pass_c && pass_pin == 2'd0) begin
      pin_pass_e <= pass_e[pin];
      pin_pass_o <= pass_o[pin];
      pin_majority <= majority[pin];
      pin_majority_o <= majority_o[pin];
      verdict_e <= head[AXIS] ? pass_e[pin]
                   : (mode == UI_MODE || (pass_e[pin] && pass_o[pin])) && majority[pin] == head[REFERENCE]
                     && (mode == UI_MODE || majority_o[pin] != head[REFERENCE]);
    end

  // The PRBS check passes at any latency, so a delay point that passes may sit in the eye
  // of the next UI. A majority of slicer E on the 1010 pattern tells the sampled UI's
  // parity: it must agree with the one taken at the centre when the scan started, and
  // slicer O's must be the other value, for the two clocks slip a UI apart. It is
  // taken before the PRBS point at the same codes, so that the last run of decisions at
  // a point's codes is its PRBS run. Slicer E's verdict of a delay point in stage A holds
  // both checks.
  logic ui_e, ui_o;
  assign ui_e = pin_majority == head[REFERENCE];
  assign ui_o = pin_majority_o != head[REFERENCE];
  assign in_scan = head[PART] && head[STAGE +: 2] != ENDED;

  // An edge at a delay range end leaves the eye's centre unknown past it: the centre is
  // put half the last width in from the other edge, held at the range end. In tracking
  // only a centre so held (or an eye past both ends) counts as clipped, and the pin is
  // then held; the line's steps are finest at its low end, where the eye of a cold,
  // fast slice can reach past code 0 with its centre well inside.
  always_comb begin
    logic [6:0] half;
    logic [7:0] held_sum;
    logic       high_clip, low_clip;
    half = {1'b0, data[26:21]};
    low_clip = head[SEARCHERS + CLIPPED_FLAG];
    high_clip = head[SEARCHERS + SEARCHER + CLIPPED_FLAG];
    held_sum = high_clip ? {1'b0, inner_of(head, 0)} + {1'b0, half} : {1'b0, inner_of(head, 1)} - {1'b0, half};
    centre_new = !(low_clip || high_clip) ? middle(inner_of(head, 0), inner_of(head, 1))
                 : held_sum[7] ? {7{high_clip}} : held_sum[6:0];
    centre_at_end = (low_clip && high_clip) || ((low_clip || high_clip) && held_sum[7]);
    width_new = inner_of(head, 1) - inner_of(head, 0);
    found_vref_e = middle(inner_of(head, 0), inner_of(head, 1));
    found_vref_o = middle(inner_of(head, 2), inner_of(head, 3));
  end

  logic [1:0] unused_probe_end;                       // the probe's own range end needs no care

  logic axis_end;

  always_comb begin
    logic [ENTRY-1:0] n;
    logic [1:0]       verdict, clip_now;
    logic             axis, wrong;
    logic [6:0]       answered [2];
    logic [6:0]       half;
    logic [7:0]       probe;
    logic             probe_failed, was_tested;
    int               i;
    probe = '0;
    probe_failed = 1'b0;
    was_tested = 1'b0;
    i = 0;
    n = head;
    unused_probe_end = 2'b00;
    restarted = 1'b0;
    failed_now = 1'b0;
    fail_reason = '0;
    vref_found = 1'b0;
    axis_end = 1'b0;
    wrong = 1'b0;
    clip_now = 2'b00;
    half = {1'b0, data[26:21]};
    axis = head[AXIS];
    answered[0] = axis ? answered_vref_e : answered_delay;
    answered[1] = answered_vref_o;
    verdict[0] = verdict_e;
    verdict[1] = pin_pass_o;

    case (pass_kind)
      INIT: begin
        n = start_axis(head, mode == FULL_MODE, data[20:0]);
        n[PART] = 1'b1;
        n[STAGE +: 2] = CENTRE;
        n[REDUCED] = 1'b0;
        n[RESTARTS +: 2] = '0;
        n[REPEAT +: 2] = '0;
        n[RETRIED] = 1'b0;
        // A re-centre starts each edge from the probe on its side: a failed probe is the
        // edge's first failing code, a passing one its last passing code.
        if (seeded && mode == LINE_MODE) begin
          for (int k = 0; k < 2; k++) begin
            probe = moved_code(data[6:0], k == 1, half > 7'd2 ? {1'b0, half - 7'd2} : 8'd0);
            probe_failed = k == 0 ? probe_low_failed[pin] : probe_high_failed[pin];
            if (probe_failed) n[SEARCHERS + SEARCHER * k + 7 +: 8] = {1'b1, probe[6:0]};
            else n[SEARCHERS + SEARCHER * k +: 14] = {probe[6:0], probe[6:0]};
            unused_probe_end[k] = probe[7];
          end
          n[FIRST] = 1'b0;
        end
      end

      UPDATE:
        if (in_scan) begin
          if (head[PENDING])
            case (head[STAGE +: 2])
              CENTRE: begin
                n[STAGE +: 2] = SEARCH;
                n[REFERENCE] = pin_majority;
              end

              SEARCH: begin
                for (int k = 0; k < 2; k++)
                  if (answered_busy[k]) begin
                    i = 2 * k + int'(answered_side);
                    was_tested = head[SEARCHERS + SEARCHER * i + TESTED];
                    if (verdict[k]) n[SEARCHERS + SEARCHER * i +: 7] = answered[k];
                    if (!verdict[k] || !was_tested) n[SEARCHERS + SEARCHER * i + 7 +: 7] = answered[k];
                    clip_now[k] = !was_tested && verdict[k]
                                  && (axis || answered_saturated || answered[k] == {7{answered_side}});
                    if (clip_now[k]) begin
                      n[SEARCHERS + SEARCHER * i + FINISHED] = 1'b1;
                      n[SEARCHERS + SEARCHER * i + CLIPPED_FLAG] = 1'b1;
                    end else if (!verdict[k]) n[SEARCHERS + SEARCHER * i + TESTED] = 1'b1;
                  end
                n[TURN] = !answered_side;
                if (answered_side) n[FIRST] = 1'b0;
                // The eye leaves the ladder: scan VREF again on reduced drive (levels 2 and 5).
                if (axis && clip_now != 2'b00) begin
                  if (head[REDUCED]) begin
                    n[STAGE +: 2] = ENDED;
                    failed_now = 1'b1;
                    fail_reason = CLIPPED;
                  end else begin
                    n = start_axis(n, 1'b1, data[20:0]);
                    n[REDUCED] = 1'b1;
                  end
                end
              end

              // A repeat that disagrees is taken once more before it restarts the scan:
              // noise turns a point two codes from its bracket now and then, a moved eye
              // turns it twice.
              REPEATS: begin
                wrong = (!answered_skip[0] && verdict[0] == head[REPEAT + 1])
                        || (!answered_skip[1] && verdict[1] == head[REPEAT + 1]);
                // REPEAT left as it is takes the same repeat again
                n[RETRIED] = wrong && !head[RETRIED];
                if (wrong && head[RETRIED]) begin
                  restarted = 1'b1;
                  if (head[RESTARTS +: 2] == 2'd3) begin
                    n[STAGE +: 2] = ENDED;
                    failed_now = 1'b1;
                    fail_reason = UNSTABLE;
                  end else begin
                    n = start_axis(n, mode == FULL_MODE, data[20:0]);
                    n[RESTARTS +: 2] = head[RESTARTS +: 2] + 2'd1;
                    n[REDUCED] = 1'b0;
                  end
                end else if (!wrong) begin
                  n[REPEAT +: 2] = head[REPEAT +: 2] + 2'd1;
                  axis_end = head[REPEAT +: 2] == 2'd3;
                end
              end

              default: ;
            endcase
          else if (head[STAGE +: 2] == REPEATS) begin
            // every trial of this repeat was skipped
            n[REPEAT +: 2] = head[REPEAT +: 2] + 2'd1;
            axis_end = head[REPEAT +: 2] == 2'd3;
          end
          vref_found = axis_end && axis;
        end

      VOID: n[PART] = 1'b0;

      default: ;
    endcase
    updated = n;
  end

  // BRACKETS ONE CODE WIDE
  // Taken in stage B on the bracket each searcher will have, to keep the subtraction out of
  // stage C. Only a searcher that a point answered gets a new end (the answered code), and
  // a searcher put back to the centre is untested, so its flag is not read.
  logic [3:0] closed;

  always_comb begin
    logic [6:0] answered [2];
    logic [1:0] closed_answered;
    logic       searching;
    answered[0] = head[AXIS] ? answered_vref_e : answered_delay;
    answered[1] = answered_vref_o;
    searching = pass_kind == UPDATE && in_scan && head[PENDING] && head[STAGE +: 2] == SEARCH;
    // both ends are compared and the verdict picks one, which keeps it off the subtractors
    for (int k = 0; k < 2; k++) begin
      logic [1:0] i;
      logic       to_outer, to_inner;
      i = {k[0], answered_side};
      to_outer = adjacent(answered[k], outer_of(head, int'(i)));
      to_inner = adjacent(answered[k], inner_of(head, int'(i)));
      closed_answered[k] = (k == 0 ? verdict_e : pin_pass_o) ? to_outer : to_inner;
    end
    for (int i = 0; i < 4; i++)
      closed[i] = searching && answered_busy[i / 2] && answered_side == i[0] ? closed_answered[i / 2]
                  : adjacent(inner_of(head, i), outer_of(head, i));
  end

  // STAGE C
  // Stage B's update of the searchers is registered; stage C ends the searchers whose
  // bracket closed and the axis whose repeats are done, and commits the pin.
  logic [ENTRY-1:0] updated_q, committed;
  logic [3:0]       closed_q;
  logic             restarted_q, failed_q, vref_found_q, ended_moved, axis_end_q, closing_q;
  logic [3:0]       reason_q;
  logic [6:0]       d_centre;

  always_ff @(posedge clk)
    if (stage_b) begin
      updated_q <= updated;
      closed_q <= closed;
      restarted_q <= restarted;
      failed_q <= failed_now;
      reason_q <= fail_reason;
      vref_found_q <= vref_found;
      axis_end_q <= axis_end;
      closing_q <= pass_kind == UPDATE && in_scan;
      // d_centre holds stage A's centre here, which keeps this compare off the centre's adder
      ended_moved <= {1'b0, d_centre} > data_high || {1'b0, d_centre} < data_low;
    end

  // A searcher whose bracket is one code wide is finished; an axis whose edges are all
  // found goes on to its repeats, the UI search ends.
  always_comb begin
    logic [ENTRY-1:0] n;
    logic [3:0]       tested, finished;
    n = updated_q;
    tested = flags(n, TESTED);
    finished = flags(n, FINISHED);
    for (int i = 0; i < 4; i++)
      if (tested[i] && closed_q[i]) finished[i] = 1'b1;
    if (closing_q) begin
      if (n[STAGE +: 2] == SEARCH) begin
        for (int i = 0; i < 4; i++) n[SEARCHERS + SEARCHER * i + FINISHED] = finished[i];
        if (n[AXIS] ? &finished : &finished[1:0]) begin
          n[STAGE +: 2] = mode == UI_MODE ? ENDED : REPEATS;
          n[REPEAT +: 2] = '0;
          n[RETRIED] = 1'b0;
        end
      end
      if (axis_end_q) begin
        if (!head[AXIS]) n[STAGE +: 2] = ENDED;
        else begin
          n = start_axis(n, 1'b0, data[20:0]);
          n[REDUCED] = 1'b0;
        end
      end
    end
    committed = n;
  end

  // The trial of the tail is taken in stage B and written in stage C.
  logic [6:0] trial_delay_q, trial_vref_e_q, trial_vref_o_q;
  logic       has_point_q;

  always_ff @(posedge clk)
    if (trial_stage) begin
      trial_delay_q <= code_delay;
      trial_vref_e_q <= code_vref_e;
      trial_vref_o_q <= code_vref_o;
      has_point_q <= has_point;
    end

  // the pending flag of the pin updated before follows its trial
  always_comb begin
    tail_marked = tail;
    if (write_stage && mode != ALIGN_MODE)
      tail_marked[PENDING] = has_point_q && tail[PART] && tail[STAGE +: 2] != ENDED;
  end

  always_ff @(posedge clk)
    if (commit) entry <= committed;
    else if (write_stage) entry <= tail_marked;

  always_ff @(posedge clk)
    if (!rst_n) begin
      data <= '0;
      last <= '0;
      last_vref <= 1'b0;
      reach_last <= '0;
      data_high <= '0;
      data_low <= '0;
    end else if (prefetch || (state == PASS && pass_c) || state == IDLE) begin
      data <= read_record;
      data_high <= {1'b0, read_record[6:0]} + 8'd2;
      data_low <= read_record[6:1] == 6'd0 ? 8'd0 : {1'b0, read_record[6:0]} - 8'd2;
      reach_last <= reach_now;
      last <= vref_found_q && commit ? {found_vref_o, found_vref_e, data[6:0]} : data[20:0];
      last_vref <= commit && ((vref_found_q && pass_kind == UPDATE) || (mode == FULL_MODE && head[AXIS]));
    end

  always_comb
    if (state == IDLE || state == ALIGNING) read_pin = sel;
    else read_pin = pin;

  // WRITES
  // Stage C writes the trial of the pin before. The results of the pin in hand are taken
  // in stage C and written a cycle later (stage D), while stage A of the next pin runs.
  logic       align_trial, align_write, align_fail, ended_now;
  logic       ended_complete, ended_clipped;
  logic [6:0] align_code;
  logic       d_delay, d_vref, d_width, d_failed, d_ended, d_moved, d_clipped, d_low_clip, d_high_clip;
  logic       d_at_end;
  logic [3:0] d_pin, d_reason;
  logic [6:0] d_vref_e, d_vref_o, d_width_value, d_low, d_high;

  assign write_trial = (write_stage && tail[PART]) || align_trial;
  assign trial_pin = align_trial ? sel : written_pin;
  assign trial_delay = align_trial ? align_code : trial_delay_q;
  assign trial_vref_e = align_trial ? 7'd64 : trial_vref_e_q;
  assign trial_vref_o = align_trial ? 7'd64 : trial_vref_o_q;
  assign trial_vref = write_trial && !align_trial && (last_vref || (tail[AXIS] && tail[STAGE +: 2] != ENDED));

  // outcome of a scan that ends in this commit
  assign ended_now = commit && pass_kind == UPDATE && in_scan && committed[STAGE +: 2] == ENDED;
  // Outside the UI search only stage B or a finished axis of repeats ends a scan, so the
  // complete flag needs none of stage C's bracket checks.
  assign ended_complete = commit && pass_kind == UPDATE && in_scan && !failed_q && mode != UI_MODE
                          && (updated_q[STAGE +: 2] == ENDED || (closing_q && axis_end_q && !head[AXIS]));
  assign ended_clipped = committed[SEARCHERS + CLIPPED_FLAG] || committed[SEARCHERS + SEARCHER + CLIPPED_FLAG];

  always_ff @(posedge clk)
    if (!rst_n) begin
      d_delay <= 1'b0;
      d_vref <= 1'b0;
      d_width <= 1'b0;
      d_failed <= 1'b0;
      d_ended <= 1'b0;
      d_moved <= 1'b0;
      d_clipped <= 1'b0;
      d_at_end <= 1'b0;
      d_low_clip <= 1'b0;
      d_high_clip <= 1'b0;
      d_pin <= '0;
      d_reason <= '0;
      d_centre <= '0;
      d_vref_e <= '0;
      d_vref_o <= '0;
      d_width_value <= '0;
      d_low <= '0;
      d_high <= '0;
    end else begin
      d_delay <= ended_complete;
      d_vref <= commit && pass_kind == UPDATE && in_scan && vref_found_q;
      d_width <= ended_complete && !ended_clipped;
      d_failed <= commit && pass_kind == UPDATE && failed_q;
      d_ended <= ended_now && !failed_q;
      d_moved <= ended_moved;
      d_clipped <= ended_clipped;
      d_at_end <= centre_at_end;
      d_low_clip <= committed[SEARCHERS + CLIPPED_FLAG];
      d_high_clip <= committed[SEARCHERS + SEARCHER + CLIPPED_FLAG];
      d_pin <= pin;
      d_reason <= reason_q;
      d_centre <= centre_new;
      d_vref_e <= found_vref_e;
      d_vref_o <= found_vref_o;
      d_width_value <= width_new;
      d_low <= inner_of(committed, 0);
      d_high <= inner_of(committed, 1);
    end

  assign write_pin = state == ALIGNING ? sel : d_pin;
  assign write_delay = d_delay || align_write;
  assign write_vref = d_vref;
  assign write_width = d_width;
  assign write_latency = align_write;
  assign delay_out = state == ALIGNING ? align_code : d_centre;
  assign vref_e_out = d_vref_e;
  assign vref_o_out = d_vref_o;
  assign width_out = d_width_value;
  assign latency_out = align_latency;

  // NEXT POINT
  logic [8:0] next_pins, next_direct, next_ui;
  logic       next_vref, next_any, next_centre, all_ended;
  logic       live_committed;                         // a pin left scanning in the last commit

  always_ff @(posedge clk)
    if (!rst_n || prefetch) begin
      next_pins <= '0;
      next_direct <= '0;
      next_ui <= '0;
      next_vref <= 1'b0;
      next_any <= 1'b0;
      next_centre <= 1'b0;
      all_ended <= 1'b1;
      live_committed <= 1'b0;
    end else begin
      if (write_stage) begin
        logic taking;
        taking = has_point_q && tail[PART] && tail[STAGE +: 2] != ENDED;
        next_pins <= taking ? pins : 9'd0;
        next_direct <= taking && tail[AXIS] && tail[REDUCED] ? pins : 9'd0;
        next_ui <= taking && !tail[AXIS] && tail[STAGE +: 2] != CENTRE && mode != UI_MODE ? pins : 9'd0;
        if (taking) next_any <= 1'b1;
        if (taking && tail[AXIS] && tail[STAGE +: 2] != CENTRE) next_vref <= 1'b1;
        if (taking && tail[STAGE +: 2] == CENTRE) next_centre <= 1'b1;
      end
      // A cycle late, to keep the stage C logic of committed off this flag. The end of the
      // pass reads it at least three cycles after the last commit.
      live_committed <= commit && committed[PART] && committed[STAGE +: 2] != ENDED;
      if (live_committed) all_ended <= 1'b0;
    end

  // RESULTS OF THE OPERATION
  always_ff @(posedge clk)
    if (!rst_n || (state == IDLE && start)) begin
      failed_pins <= '0;
      reason <= '0;
      moved_pins <= '0;
      clipped_pins <= '0;
      if (!rst_n) begin
        low_edge <= '0;
        high_edge <= '0;
        low_clipped <= 1'b0;
        high_clipped <= 1'b0;
      end
    end else begin
      if (d_failed) begin
        failed_pins[d_pin] <= 1'b1;
        if (failed_pins == 9'd0) reason <= d_reason;
      end
      if (align_fail) begin
        failed_pins[sel] <= 1'b1;
        reason <= NO_LOCK;
      end
      if (d_ended) begin
        moved_pins[d_pin] <= d_moved;
        clipped_pins[d_pin] <= end_on_clip ? d_at_end : d_clipped;
        low_edge <= d_low;
        high_edge <= d_high;
        low_clipped <= d_low_clip;
        high_clipped <= d_high_clip;
      end
    end

  // ALIGNMENT
  // Up a step at a time from the start code, then down from it once the top of the range
  // is passed (the start code is taken twice), eight points at most.
  logic [2:0] tries;
  logic       align_down, align_issue;
  logic [7:0] align_next;

  assign align_next = moved_code(align_code, !align_down, {3'd0, step});
  assign align_trial = state == ALIGNING && !issued && !align_issue;
  assign align_write = state == ALIGNING && point_done && align_found;
  assign align_fail = state == ALIGNING && point_done && !align_found
                      && (tries == 3'd7 || (align_next[7] && align_down));

  // RECORDS
  // {restart, complete, scan_id, pin, slicer, axis, pass, delay, VREF, reduced, 00}. Stage B
  // gives slicer E's record of a point, stage D slicer O's; the record that ends a scan
  // carries complete, and one that voids the attempt restart.
  logic        record_a, record_b, scan_point, d_record;
  logic [31:0] d_point;
  assign scan_point = head[PENDING] && head[STAGE +: 2] != CENTRE;
  assign record_e = pin_pass_e && (head[AXIS] || ui_e);
  assign record_o = pin_pass_o && (head[AXIS] || ui_o);
  assign record_a = recording && stage_b && head[PART]
                    && ((pass_kind == UPDATE && scan_point) || (pass_kind == VOID && head[STAGE +: 2] != ENDED));
  assign record_b = commit && pass_kind == UPDATE && recording && in_scan && (scan_point || ended_complete);

  always_ff @(posedge clk)
    if (!rst_n) begin
      d_record <= 1'b0;
      d_point <= '0;
    end else begin
      d_record <= record_b;
      d_point <= {restarted_q, ended_complete, scan_id, pin, 1'b1, head[AXIS], !scan_point || record_o,
                  scan_point ? answered_delay : data[6:0], scan_point ? answered_vref_o : data[20:14],
                  head[REDUCED], 2'b00};
    end

  always_ff @(posedge clk)
    if (!rst_n) begin
      point_valid <= 1'b0;
      point <= '0;
    end else begin
      point_valid <= record_a || d_record;
      if (record_a)
        point <= {pass_kind == VOID, 1'b0, scan_id, pin, 1'b0, head[AXIS], record_e, answered_delay,
                  answered_vref_e, head[REDUCED], 2'b00};
      else if (d_record) point <= d_point;
    end

  // SEQUENCE
  always_ff @(posedge clk)
    if (!rst_n) begin
      state <= IDLE;
      mode <= '0;
      pins <= '0;
      pin <= '0;
      step <= '0;
      reach <= '0;
      use_width <= 1'b0;
      seeded <= 1'b0;
      pass_kind <= INIT;
      pass_pin <= 2'd0;
      pass_b <= 1'b0;
      pass_c <= 1'b0;
      prefetch <= 1'b0;
      pause_wanted <= 1'b0;
      issued <= 1'b0;
      scan_id <= '0;
      align_code <= '0;
      tries <= '0;
      align_down <= 1'b0;
      align_issue <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (pause) pause_wanted <= 1'b1;
      if (point_start) issued <= 1'b1;
      if (point_done) issued <= 1'b0;
      prefetch <= 1'b0;

      if (abort) begin
        // a scan that records its points is voided pin by pin, so that its records close
        issued <= 1'b0;
        pause_wanted <= 1'b0;
        if (recording && (state == PASS || state == POINT || state == UI_CHECK || state == HOLD) && pass_kind != VOID) begin
          state <= PASS;
          pass_kind <= VOID;
          prefetch <= 1'b1;
          pass_pin <= 2'd0;
          pass_b <= 1'b0;
          pass_c <= 1'b0;
        end else if (state != PASS || pass_kind != VOID) state <= IDLE;
      end else
        case (state)
          IDLE:
            if (start) begin
              mode <= mode_in;
              pins <= mode_in == ALIGN_MODE ? 9'd1 << sel : pins_in;
              pin <= mode_in == ALIGN_MODE ? sel : index_of(pins_in);
              step <= step_in;
              reach <= reach_in;
              use_width <= reach_width;
              seeded <= from_probe;
              pause_wanted <= pause;
              issued <= 1'b0;
              if (mode_in == LINE_MODE || mode_in == FULL_MODE) scan_id <= scan_id + 6'd1;
              pass_kind <= INIT;
              if (mode_in == ALIGN_MODE) begin
                state <= ALIGNING;
                align_code <= align_here ? read_record[6:0] : start_delay;
                tries <= '0;
                align_down <= 1'b0;
                align_issue <= 1'b0;
              end else begin
                state <= PASS;
                pass_kind <= INIT;
                prefetch <= 1'b1;
                pass_pin <= 2'd0;
                pass_b <= 1'b0;
                pass_c <= 1'b0;
              end
            end

          ALIGNING:
            if (!issued && !align_issue) align_issue <= 1'b1;
            else if (point_done) begin
              align_issue <= 1'b0;
              if (align_found || align_fail) state <= FINISH;
              else begin
                tries <= tries + 3'd1;
                if (align_next[7] && !align_down) begin
                  align_down <= 1'b1;
                  align_code <= start_delay;
                end else align_code <= align_next[6:0];
              end
            end

          // The pin takes stages A, B and C, then its trial is written, then the pass ends.
          PASS:
            if (!prefetch && !prefetched) begin
              if (pass_pin == 2'd2) begin
                if (pass_kind == VOID || (!next_any && all_ended)) state <= FINISH;
                else if (pass_kind == UPDATE && pause_wanted) state <= HOLD;
                else if (next_any) state <= next_ui != 9'd0 ? UI_CHECK : POINT;
                else begin
                  // a pass with no point moves skipped repeats on
                  pass_kind <= UPDATE;
                  prefetch <= 1'b1;
                  pass_pin <= 2'd0;
                end
              end else begin
                if (pass_b) begin
                  pass_b <= 1'b0;
                  pass_c <= 1'b1;
                end else if (pass_c) begin
                  pass_c <= 1'b0;
                  pass_pin <= pass_pin + 2'd1;
                end else pass_b <= 1'b1;
              end
            end

          UI_CHECK:
            if (point_done) state <= POINT;

          POINT:
            if (point_done) begin
              state <= PASS;
              pass_kind <= UPDATE;
              prefetch <= 1'b1;
              pass_pin <= 2'd0;
              pass_b <= 1'b0;
              pass_c <= 1'b0;
            end

          HOLD:
            if (cancel || resume) begin
              pause_wanted <= 1'b0;
              state <= PASS;
              pass_kind <= cancel ? VOID : TRIALS;
              prefetch <= 1'b1;
              pass_pin <= 2'd0;
              pass_b <= 1'b0;
              pass_c <= 1'b0;
            end

          default: begin
            state <= IDLE;
            done <= pass_kind != VOID;
          end
        endcase
    end

  assign point_start = ((state == POINT || state == UI_CHECK) && !issued) || (state == ALIGNING && align_issue && !issued);
  // The trials of a new or resumed scan are written before they go live.
  assign engage = (state == ALIGNING && (issued || align_issue)) || (state == PASS && pass_kind != INIT
                  && pass_kind != TRIALS) || state == POINT || state == UI_CHECK;

  always_comb begin
    point_kind = PRBS;
    point_pattern = PRBS_REDUCED;
    point_pins = next_pins;
    point_direct = next_direct;
    point_length = 2'd2;
    point_vref = next_vref;
    if (mode == ALIGN_MODE) begin
      point_kind = ALIGN;
      point_pattern = SQUARE;
      point_pins = pins;
      point_direct = pins;
      point_vref = 1'b0;
    end else if (mode == UI_MODE || next_centre || state == UI_CHECK) begin
      point_kind = MAJ;
      point_pattern = ALT;
      point_pins = state == UI_CHECK ? next_ui : next_pins;
      point_direct = point_pins;
      point_vref = 1'b0;
    end
  end

endmodule
