// Margin scan check: each scan point's verdict against the model's eye at that instant.
class ds_scan_check;
  localparam int SEGMENTS = 16;                 // settings remembered per slicer
  localparam int WINDOW = 256;                  // decisions of a slicer judged per point
  localparam int IDS = 64;

  ds_byte model;
  int latency[PINS];                            // K = m - n of each pin

  // settings segments, one ring per slicer
  int     segment_delay[PINS][2][SEGMENTS];
  int     segment_vref[PINS][2][SEGMENTS];
  longint segment_first[PINS][2][SEGMENTS];
  longint segment_last[PINS][2][SEGMENTS];
  int     segment_newest[PINS][2];
  bit     segment_open[PINS][2];

  // scans in progress, by scan id and pin
  int  scan_worst[IDS][PINS];
  int  scan_points[IDS][PINS];
  int  scan_vref_points[IDS][PINS];
  int  scan_left[IDS][PINS][2];
  int  scan_right[IDS][PINS][2];

  // Marks of each decision by pin and m, over the same history as the wires: USED when
  // the logic counted it, TURNED when noise, jitter or VREF settling changed it from the
  // noise-free decision at the same codes.
  localparam byte unsigned USED = 8'd1, TURNED = 8'd2;
  static byte unsigned marks[PINS][LINE_RING];
  longint newest_m[PINS][2];
  longint boundary[PINS][2];                    // newest decision when the pin's last point of that slicer came

  // results of complete scans
  int  worst_steps = 0;
  int  noise_decided = 0;                       // points whose verdict the applied noise turned
  real smallest_width_ps = 1.0e9;
  int  complete_scans = 0;
  int  complete_of_pin[PINS];
  int  points = 0;
  int  wrong_verdicts = 0;
  int  unmatched = 0;
  int  restarts = 0;
  int  worst_pin = -1;
  bit  verbose = 0;
  int  open_points[PINS];                       // points of each pin since its last complete scan
  int  last_points[PINS];                       // points of each pin's last complete scan

  // scan log, written only when the bench opens one
  int     log = 0;
  real    now_us = 0.0;                         // grid time of the point being taken
  real    point_us;
  longint eye_m[PINS][2][WINDOW];               // newest judged decisions of each slicer
  int     eye_count[PINS][2];

  function new(ds_byte model);
    this.model = model;
    foreach (scan_worst[id, pin]) clear(id, pin);
    foreach (latency[pin]) latency[pin] = 1 << 20;
    foreach (marks[pin, n]) marks[pin][n] = 0;
    foreach (newest_m[pin, side]) begin
      newest_m[pin][side] = -1;
      boundary[pin][side] = -1;
    end
  endfunction

  function void clear(int id, int pin);
    scan_worst[id][pin] = 0;
    scan_points[id][pin] = 0;
    scan_vref_points[id][pin] = 0;
    for (int s = 0; s < 2; s++) begin
      scan_left[id][pin][s] = 128;
      scan_right[id][pin][s] = -1;
    end
  endfunction

  // DECISIONS
  // Every decision of the model passes here with the settings it was taken at.
  function void note(int pin, longint m, int delay, int vref, bit settled, bit turned);
    int side = int'(m & 1);
    int k = segment_newest[pin][side];
    marks[pin][m & (LINE_RING - 1)] = turned ? TURNED : 8'd0;
    newest_m[pin][side] = m;
    if (!settled) begin
      segment_open[pin][side] = 0;
      return;
    end
    if (segment_open[pin][side] && segment_delay[pin][side][k] == delay && segment_vref[pin][side][k] == vref) begin
      segment_last[pin][side][k] = m;
      return;
    end
    k = (k + 1) % SEGMENTS;
    segment_newest[pin][side] = k;
    segment_open[pin][side] = 1;
    segment_delay[pin][side][k] = delay;
    segment_vref[pin][side][k] = vref;
    segment_first[pin][side][k] = m;
    segment_last[pin][side][k] = m;
  endfunction

  function int find_segment(int pin, int side, int delay, int vref);
    for (int i = 0; i < SEGMENTS; i++) begin
      int k = (segment_newest[pin][side] - i + SEGMENTS) % SEGMENTS;
      if (segment_last[pin][side][k] > 0 && segment_delay[pin][side][k] == delay
          && segment_vref[pin][side][k] == vref) return k;
    end
    return -1;
  endfunction

  // The logic counted the rx_dec of word w (dec_use). Its PRBS check also reads the two
  // words before, so a wrong decision there fails the point as well.
  function void used(int pin, longint w);
    for (longint m = 8 * (w - 2 - D_BENCH); m < 8 * (w + 1 - D_BENCH); m++)
      if (m >= 0) marks[pin][m & (LINE_RING - 1)] |= USED;
  endfunction

  // TRUE VERDICT
  // The logic does not say which decisions a point used, only which words it counted for
  // the pin. A point is therefore judged on two sets of decisions at its codes: every
  // counted one since the pin's previous point of that slicer (all it can have read, which
  // for a point of one slicer includes words counted for the other), and the newest WINDOW
  // of them (which it must have read). A pass is wrong when the newest WINDOW holds a wrong
  // decision, and a fail is wrong when none of the counted ones is wrong. When no word was
  // counted, both sets are the last WINDOW of the latest run at the point's codes.
  longint window[$], core[$];

  function void collect(int pin, int side, int delay, int vref, longint since);
    int latest = find_segment(pin, side, delay, vref);
    window.delete();
    for (int i = 0; i < SEGMENTS; i++) begin
      int k = (segment_newest[pin][side] - i + SEGMENTS) % SEGMENTS;
      if (segment_last[pin][side][k] <= since || segment_delay[pin][side][k] != delay
          || segment_vref[pin][side][k] != vref) continue;
      for (longint m = segment_last[pin][side][k]; m >= segment_first[pin][side][k] && m > since; m -= 2)
        if (marks[pin][m & (LINE_RING - 1)] & USED) window.push_back(m);
    end
    window.sort();
    window.reverse();
    if (window.size() == 0 && latest >= 0)
      for (longint m = segment_last[pin][side][latest];
           m >= segment_first[pin][side][latest] && m > segment_last[pin][side][latest] - 2 * WINDOW; m -= 2)
        window.push_back(m);
  endfunction

  function void newest_of(longint decisions[$], ref longint newest[$]);
    newest.delete();
    foreach (decisions[i]) if (i < WINDOW) newest.push_back(decisions[i]);
  endfunction

  // Pass when every decision of the window is right. With applied = 1 the decisions are
  // taken as the model made them, with the noise and jitter it applied, because a point
  // of a few hundred decisions with 3 mV of noise fails two or three VREF steps inside
  // the noise-free eye. At any other code, and with applied = 0, the eye is noise-free.
  function bit truth(int pin, int delay, int vref, bit applied, longint decisions[$]);
    foreach (decisions[i]) begin
      longint m = decisions[i];
      bit turned = applied && (marks[pin][m & (LINE_RING - 1)] & TURNED) != 0;
      if (model.ideal_pass(pin, m, delay, vref, m - latency[pin]) == turned) return 0;
    end
    return 1;
  endfunction

  function longint wrong_decision(int pin, int delay, int vref, longint decisions[$]);
    foreach (decisions[i]) begin
      longint m = decisions[i];
      bit turned = (marks[pin][m & (LINE_RING - 1)] & TURNED) != 0;
      if (model.ideal_pass(pin, m, delay, vref, m - latency[pin]) == turned) return m;
    end
    return -1;
  endfunction

  // steps from the point to the nearest code along its axis where the truth flips
  function int edge_distance(int pin, longint decisions[$], int axis, int delay, int vref, bit verdict);
    for (int k = 1; k < 128; k++)
      for (int direction = -1; direction <= 1; direction += 2) begin
        int d = axis == 0 ? delay + direction * k : delay;
        int v = axis == 1 ? vref + direction * k : vref;
        if (d < 0 || d > 127 || v < 0 || v > 127) continue;
        if (truth(pin, d, v, 0, decisions) != verdict) return k;
      end
    return 128;
  endfunction

  // POINTS
  // During power-up the logic keeps a pin's latency to itself until the pin is done, so
  // points are held with their decisions and judged once the latencies are read.
  bit          deferred = 0;
  logic [31:0] held_word[$];
  longint      held_decisions[$];
  int          held_start[$], held_count[$];
  real         held_time[$];

  // scan_pt = {restart, complete, scan_id[5:0], pin[3:0], slicer, axis, pass, delay[6:0], vref[6:0], reduced, 2'b0}
  function void point(logic [31:0] word);
    int pin = int'(word[23:20]);
    int side = int'(word[19]);
    window.delete();
    if (pin < PINS) begin
      collect(pin, side, int'(word[16:10]), int'(word[9:3]), boundary[pin][side]);
      boundary[pin][side] = newest_m[pin][side];
    end
    point_us = now_us;
    if (deferred) begin
      if (log != 0) held_time.push_back(now_us);
      held_word.push_back(word);
      held_start.push_back(held_decisions.size());
      held_count.push_back(window.size());
      foreach (window[i]) held_decisions.push_back(window[i]);
    end else judge(word, window);
  endfunction

  function void release_held();
    longint decisions[$];
    deferred = 0;
    foreach (held_word[i]) begin
      decisions.delete();
      for (int k = 0; k < held_count[i]; k++) decisions.push_back(held_decisions[held_start[i] + k]);
      if (log != 0) point_us = held_time[i];
      judge(held_word[i], decisions);
    end
    held_word.delete();
    held_time.delete();
    held_decisions.delete();
    held_start.delete();
    held_count.delete();
  endfunction

  function void judge(logic [31:0] word, longint decisions[$]);
    bit restart = word[31];
    bit complete = word[30];
    int id = int'(word[29:24]);
    int pin = int'(word[23:20]);
    int side = int'(word[19]);
    int axis = int'(word[18]);
    bit pass = word[17];
    int delay = int'(word[16:10]);
    int vref = int'(word[9:3]);
    int distance;
    bit verdict, clean;
    if (pin >= PINS) begin
      unmatched++;
      log_point(word, "-");
      return;
    end
    points++;

    // a restart drops the attempt so far, this point included
    if (restart) begin
      log_point(word, "-");
      restarts++;
      open_points[pin] = 0;
      clear(id, pin);
      return;
    end
    open_points[pin]++;

    if (decisions.size() == 0 || latency[pin] > LINE_RING
        || model.lines[pin].last() - (decisions[decisions.size() - 1] - latency[pin]) > LINE_RING - 64) begin
      if (verbose) $display("scan %0d pin %0d slicer %0d delay %0d vref %0d: no decisions to judge", id, pin, side, delay, vref);
      unmatched++;
      scan_worst[id][pin] = 128;
      log_point(word, "-");
    end else begin
      longint judged[$];
      newest_of(decisions, core);
      verdict = pass ? truth(pin, delay, vref, 1, core) : truth(pin, delay, vref, 1, decisions);
      clean = truth(pin, delay, vref, 0, core);
      judged = pass ? core : decisions;
      if (log != 0) begin
        log_point(word, verdict ? "1" : "0");
        eye_count[pin][side] = core.size();
        foreach (core[i]) eye_m[pin][side][i] = core[i];
      end
      if (verdict != truth(pin, delay, vref, 0, judged)) noise_decided++;
      if (verdict != pass) begin
        wrong_verdicts++;
        distance = edge_distance(pin, judged, axis, delay, vref, verdict);
        if (distance > scan_worst[id][pin]) scan_worst[id][pin] = distance;
        if (verbose)
          $display("scan %0d pin %0d slicer %0d axis %0d delay %0d vref %0d: logic %0d, model %0d, %0d steps (%0d decisions, m %0d to %0d, first wrong %0d)",
                   id, pin, side, axis, delay, vref, pass, verdict, distance, judged.size(),
                   judged[judged.size() - 1], judged[0], wrong_decision(pin, delay, vref, judged));
      end
      if (verbose && clean != pass && verdict == pass)
        $display("scan %0d pin %0d slicer %0d axis %0d delay %0d vref %0d: logic %0d, noise-free %0d, %0d steps, turned by noise",
                 id, pin, side, axis, delay, vref, pass, clean, edge_distance(pin, core, axis, delay, vref, clean));
    end
    scan_points[id][pin]++;
    if (axis == 1) scan_vref_points[id][pin]++;
    if (pass && axis == 0) begin
      if (delay < scan_left[id][pin][side]) scan_left[id][pin][side] = delay;
      if (delay > scan_right[id][pin][side]) scan_right[id][pin][side] = delay;
    end

    if (complete) finish(id, pin);
  endfunction

  // A complete scan: its worst edge error, and for a 2-D scan its width from the model's
  // delay curve (the power-up's 1-D coarse scan runs at mid VREF on two-level drive).
  function void finish(int id, int pin);
    last_points[pin] = open_points[pin];
    open_points[pin] = 0;
    complete_scans++;
    complete_of_pin[pin]++;
    if (scan_worst[id][pin] > worst_steps) worst_steps = scan_worst[id][pin];
    if (log != 0 && scan_vref_points[id][pin] > 0) log_edges(id, pin);
    for (int s = 0; s < 2 && scan_vref_points[id][pin] > 0; s++) begin
      real width = 0.0;
      if (scan_right[id][pin][s] >= scan_left[id][pin][s])
        width = model.strobes[pin].delay(s, scan_right[id][pin][s]) - model.strobes[pin].delay(s, scan_left[id][pin][s]);
      if (width < smallest_width_ps) begin
        smallest_width_ps = width;
        worst_pin = pin;
      end
    end
    clear(id, pin);
  endfunction

  // SCAN LOG
  function void log_point(logic [31:0] word, string verdict);
    if (log == 0) return;
    $fdisplay(log, "point %.3f %0d %0d %0d %0d %0d %0d %0d %s %0d %0d", point_us, word[29:24], word[23:20],
              word[19], word[18], word[16:10], word[9:3], word[17], verdict, word[30], word[31]);
  endfunction

  // Noise-free eye of each slicer of a completed 2-D scan, on the decisions of that slicer's
  // newest judged point: the lowest and highest passing VREF code at every delay code.
  function void log_edges(int id, int pin);
    longint decisions[$];
    for (int s = 0; s < 2; s++) begin
      if (eye_count[pin][s] == 0) continue;
      decisions.delete();
      for (int i = 0; i < eye_count[pin][s]; i++) decisions.push_back(eye_m[pin][s][i]);
      if (model.lines[pin].last() - (decisions[decisions.size() - 1] - latency[pin]) > LINE_RING - 64) continue;
      for (int d = 0; d < 128; d++) begin
        int low = 0, high = 127;
        while (low < 128 && !truth(pin, d, low, 0, decisions)) low++;
        if (low == 128) continue;
        while (high > low && !truth(pin, d, high, 0, decisions)) high--;
        $fdisplay(log, "edge %.3f %0d %0d %0d %0d %0d %0d", point_us, id, pin, s, d, low, high);
      end
    end
  endfunction
endclass
