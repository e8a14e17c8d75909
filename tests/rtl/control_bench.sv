// Testbench of the training and tracking logic around a behavioural channel with known answers.
`timescale 1ps/1ps
module control_bench;

  localparam int PINS = 9;
  localparam int D_BENCH = 4;
  localparam int RING = 8192;                     // UIs of code history
  localparam int HIST = 512;                      // words of code history
  localparam real TAU_NS = 2.0;                   // DAC settling time constant
  localparam real SETTLED = 0.2;                  // codes (about 1 mV)
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, FAIL = 8'h02, START_DELAY = 8'h03,
                         SOLVE_PU = 8'h06, SOLVE_TR = 8'h07, INTERVAL = 8'h08, SWAPS = 8'h09,
                         SETTLE = 8'h0a, FAIL_PINS = 8'h0b;

  // PORTS
  logic         clk = 1'b0, clk2x = 1'b0, rst_n = 1'b0;
  logic [63:0]  user_data = '0;
  logic         user_valid = 1'b0, idle_grant = 1'b0;
  logic [107:0] phy_code;
  logic         phy_user;
  logic [62:0]  rx_delay, rx_vref_e, rx_vref_o;
  logic [71:0]  rx_dec = '0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [15:0]  reg_rdata;
  logic         trained, fail, starved;
  logic [8:0]   dec_use, table_swap;
  logic         scan_pt_valid;
  logic [31:0]  scan_pt;

  desmo_host dut (.*);

  always begin
    clk = 1'b1; clk2x = 1'b1; #250;
    clk2x = 1'b0; #250;
    clk = 1'b0; clk2x = 1'b1; #250;
    clk2x = 1'b0; #250;
  end

  // CHANNEL
  // Levels and VREF share one unit, the VREF code. The line value at a sampling instant
  // is interpolated between the settled values of the two nearest UI centres, each the
  // sum of four cursors times the code levels.
  real    level [PINS][8];
  real    cursor [PINS][4];                       // taps -1, 0, 1, 2; they sum to one
  real    flight [PINS];                          // UI
  real    base [PINS];                            // UI, strobe at code 0
  real    per_code [PINS];                        // UI per delay code
  real    skew [PINS];                            // UI, slicer O after slicer E
  real    offset [PINS][2];                       // codes, threshold = VREF + offset
  real    noise_rms = 0.25;
  bit     stuck [PINS];

  // HISTORY
  int     code_of_ui [PINS][RING];
  bit     user_of_ui [PINS][RING];
  bit     bit_of_ui [PINS][RING];
  int     delay_of_word [PINS][HIST];
  int     vref_of_word [PINS][2][HIST];
  real    vref_start [PINS][2][HIST];             // level at the last change
  longint vref_since [PINS][2][HIST];             // word of the last change
  longint word = -1, half = -1;

  // COUNTS
  int     hits [string];
  string  failures [$];
  longint decisions_checked = 0, user_errors = 0, dec_uses = 0;
  longint grant_word = -1000;
  bit     tracking_watch = 0;
  int     scan_points = 0, scan_complete = 0, scan_restarts = 0, reduced_points = 0;
  int     complete_of_pin [PINS];
  int     swaps_seen = 0;

  // RANDOM
  longint unsigned rng = 64'h9e3779b97f4a7c15;
  function automatic longint unsigned next_random();
    rng ^= rng << 13;
    rng ^= rng >> 7;
    rng ^= rng << 17;
    return rng;
  endfunction
  function automatic real uniform();
    return real'(next_random() >> 11) / 9007199254740992.0;
  endfunction
  function automatic real gauss();
    return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
  endfunction

  // DEFAULT CHANNEL
  // Codes 6 and 7 sit a little above a straight line (as the driver does at ss), each
  // pin has its own strobe offset, slicer split and offsets.
  function automatic void default_channel();
    real ladder [8] = '{-15.9, 6.0, 26.5, 46.8, 66.9, 87.3, 108.8, 142.9};
    for (int p = 0; p < PINS; p++) begin
      for (int c = 0; c < 8; c++) level[p][c] = ladder[c];
      cursor[p] = '{0.06, 0.70, 0.18, 0.06};
      flight[p] = 1.30;
      base[p] = 0.20 + 0.037 * p;
      per_code[p] = 3.5 / 125.0;
      skew[p] = (p % 3 - 1) * 0.025;
      offset[p][0] = 1.5 - 0.4 * p;
      offset[p][1] = -1.0 + 0.3 * p;
      stuck[p] = 1'b0;
    end
  endfunction

  // VALUES
  function automatic real ui_value(int p, longint n);
    real v = 0.0;
    for (int k = -1; k <= 2; k++) begin
      longint i = n - k;
      int code = i < 0 ? 0 : code_of_ui[p][i % RING];
      v += cursor[p][k + 1] * level[p][code];
    end
    return v;
  endfunction

  function automatic real instant(int p, longint m, int delay_code);
    return real'(m) + base[p] + delay_code * per_code[p] + ((m & 1) ? skew[p] : 0.0);
  endfunction

  function automatic real line_at(int p, real t);
    real x = t - flight[p] - 0.5;
    longint n0 = longint'($floor(x));
    real f = x - n0;
    return (1.0 - f) * ui_value(p, n0) + f * ui_value(p, n0 + 1);
  endfunction

  // UI sampled by edge m at a delay code, and the latency L = m + 8 D - n
  function automatic longint sampled_ui(int p, longint m, int delay_code);
    return longint'($floor(instant(p, m, delay_code) - flight[p]));
  endfunction

  function automatic int true_latency(int p, int delay_code);
    return int'(8 * D_BENCH - (sampled_ui(p, 1024, delay_code) - 1024));
  endfunction

  // VREF of a slicer at an instant in UI, first-order settling from the last change
  function automatic real vref_level(int p, int s, real t_ui, output bit settled);
    longint w = longint'($floor(t_ui / 8.0));
    int slot = int'(w % HIST);
    real target = vref_of_word[p][s][slot];
    real age = t_ui / 8.0 - vref_since[p][s][slot];
    real v = target + (vref_start[p][s][slot] - target) * $exp(-age / TAU_NS);
    settled = v - target < SETTLED && target - v < SETTLED;
    return v;
  endfunction

  function automatic bit delay_changed(int p, real t_ui);
    longint last = longint'($floor(t_ui / 8.0));
    for (longint w = longint'($floor(t_ui / 8.0 - 1.0)); w < last; w++)
      if (w >= 0 && delay_of_word[p][w % HIST] != delay_of_word[p][(w + 1) % HIST]) return 1;
    return 0;
  endfunction

  // DECISIONS
  bit unsettled_word [PINS];

  function automatic logic [71:0] decide_word(longint w);
    logic [71:0] dec = '0;
    longint first = 8 * (w - D_BENCH);
    for (int p = 0; p < PINS; p++) unsettled_word[p] = 0;
    if (first < 0) return dec;
    for (int p = 0; p < PINS; p++)
      for (int j = 0; j < 8; j++) begin
        longint m = first + j;
        int s = int'(m & 1);
        int dcode = delay_of_word[p][(m / 8) % HIST];
        real t = instant(p, m, dcode);
        bit vref_ok;
        real threshold = vref_level(p, s, t, vref_ok) + offset[p][s];
        real v = line_at(p, t) + noise_rms * gauss();
        bit unsettled = !vref_ok || delay_changed(p, t);
        bit value = stuck[p] && s == 0 ? 1'b0 : v > threshold;
        if (unsettled) begin
          value = next_random() & 1;
          unsettled_word[p] = 1;
        end
        dec[8 * p + j] = value;
        begin
          longint n = sampled_ui(p, m, dcode);
          if (n >= 0 && user_of_ui[p][n % RING]) begin
            decisions_checked++;
            if (!vref_ok) hits["vref_unsettled_user"]++;
            if (value != bit_of_ui[p][n % RING]) begin
              user_errors++;
              if (debug && user_errors < 30)
                $display("user error: word %0d pin %0d m %0d slicer %0d delay %0d vref %0d/%0d tracker %0d sel %0d idle %0d",
                         w, p, m, s, dcode, vref_of_word[p][0][(m / 8) % HIST], vref_of_word[p][1][(m / 8) % HIST],
                         dut.track.state, dut.seq_pin, dut.idle_left);
            end
          end
        end
      end
    return dec;
  endfunction

  // IDEAL EYE
  // Pass of one slicer at a delay and VREF code over a PRBS7 period through a table:
  // every decision on the right side of the threshold by margin codes. The scan's 256
  // decisions a point see about 2.5 sigma of the noise, so the checks use that margin.
  real eye_margin = 0.0;

  function automatic bit ideal_pass(int p, int s, int delay_code, real vref, logic [23:0] free);
    int codes [160];
    bit bits [160];
    logic [6:0] state = 7'h5a;
    int saved [RING];
    bit ok = 1;
    for (int n = 0; n < 160; n++) begin
      bits[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int n = 0; n < 160; n++) begin
      bit next = n + 1 < 160 ? bits[n + 1] : 0;
      bit b0 = bits[n];
      bit b1 = n >= 1 ? bits[n - 1] : 0;
      bit b2 = n >= 2 ? bits[n - 2] : 0;
      int e = 4 * b0 + 2 * b1 + b2;
      int entry = next ? (7 - e) : e;
      int t = int'(free[3 * entry +: 3]);
      codes[n] = next ? 7 - t : t;
    end
    for (int n = 0; n < 160; n++) saved[n] = code_of_ui[p][n];
    for (int n = 0; n < 160; n++) code_of_ui[p][n] = codes[n];
    for (int n = 8; n < 150; n++) begin
      // an edge m of slicer s that samples UI n
      longint m = 2 * ((n + 16) / 2) + s;
      real t = instant(p, m, delay_code) - (sampled_ui(p, m, delay_code) - n);
      real v = line_at(p, t);
      if (bits[n] ? v <= vref + offset[p][s] + eye_margin : v >= vref + offset[p][s] - eye_margin) ok = 0;
    end
    for (int n = 0; n < 160; n++) code_of_ui[p][n] = saved[n];
    return ok;
  endfunction

  // REGISTER PORT
  task automatic reg_write(logic [7:0] address, logic [15:0] data);
    @(posedge clk);
    reg_addr <= address;
    reg_wdata <= data;
    reg_we <= 1'b1;
    @(posedge clk);
    reg_we <= 1'b0;
  endtask

  task automatic reg_read(logic [7:0] address, output int value);
    @(posedge clk);
    reg_addr <= address;
    @(posedge clk);
    @(negedge clk);
    value = int'(reg_rdata);
  endtask

  task automatic pin_read(int p, int field, output int value);
    reg_read(8'h40 + 8'(8 * p + field), value);
  endtask

  // TRAFFIC
  bit     traffic_on = 0, grants_on = 1, dbi_on = 0;
  int     burst_left = 0, slot_left = 0, gap_left = 0;
  longint user_words = 0, slots = 0;
  logic [71:0] expected [$];
  bit     expected_second = 0;
  int     slot_min = 64, slot_max = 256, burst_min = 64, burst_max = 400;

  function automatic logic [71:0] line_bits(logic [63:0] data, bit dbi);
    logic [71:0] line;
    for (int ui = 0; ui < 8; ui++) begin
      logic [7:0] byte_bits = data[8 * ui +: 8];
      bit invert = dbi && $countones(byte_bits) > 4;
      line[9 * ui +: 8] = invert ? ~byte_bits : byte_bits;
      line[9 * ui + 8] = invert;
    end
    return line;
  endfunction

  always @(posedge clk) begin
    if (traffic_on && rst_n) begin
      automatic bit valid = 0, grant = 0;
      automatic logic [63:0] data = '0;
      if (burst_left == 0 && slot_left == 0 && gap_left == 0) begin
        if (grants_on && (next_random() % 3 != 0)) begin
          slot_left = slot_min + int'(next_random() % (slot_max - slot_min + 1));
          grant = 1;
          slots++;
        end else gap_left = 1 + int'(next_random() % 63);
      end
      if (grant || slot_left > 0) begin
        slot_left--;
        if (slot_left == 0) burst_left = burst_min + int'(next_random() % (burst_max - burst_min + 1));
      end else if (gap_left > 0) begin
        gap_left--;
        if (gap_left == 0) burst_left = burst_min + int'(next_random() % (burst_max - burst_min + 1));
      end else begin
        valid = 1;
        data = {next_random()};
        burst_left--;
      end
      user_valid <= valid;
      idle_grant <= grant;
      user_data <= data;
      if (valid) begin
        expected.push_back(line_bits(data, dbi_on));
        user_words++;
      end
    end else begin
      user_valid <= 1'b0;
      idle_grant <= 1'b0;
    end
  end

  // LINE, ONE HALF-WORD A CLK2X EDGE
  // At clk2x edge k after reset the value seen is half-word k - 1, UIs 4 (k - 1) .. + 3.
  always @(posedge clk2x) begin
    if (!rst_n) begin
      half = -1;
    end else begin
      half++;
      if (half >= 1) begin
        automatic longint h = half - 1;
        automatic logic [71:0] line = '0;
        automatic bit have = 0;
        if (phy_user) begin
          if (expected.size() == 0) hits["user_without_data"]++;
          else begin
            line = expected[0];
            have = 1;
          end
        end
        for (int s = 0; s < 4; s++) begin
          automatic longint n = 4 * h + s;
          for (int p = 0; p < PINS; p++) begin
            automatic int code = int'(phy_code[12 * p + 3 * s +: 3]);
            code_of_ui[p][n % RING] = code;
            user_of_ui[p][n % RING] = phy_user;
            bit_of_ui[p][n % RING] = code >= 4;
            if (have && (code >= 4) != line[9 * (4 * expected_second + s) + p]) begin
              hits["line_bits"]++;
              if (debug && hits["line_bits"] < 20)
                $display("line bit: half %0d pin %0d slot %0d code %0d expected %0d word %0d idle_left %0d lt %0d sel %0d",
                         h, p, s, code, line[9 * (4 * expected_second + s) + p], word, dut.idle_left, dut.line_test, dut.seq_pin);
            end
          end
        end
        if (have) begin
          if (expected_second) void'(expected.pop_front());
          expected_second = !expected_second;
        end
        if (table_swap != '0) begin
          swaps_seen++;
          if (h % 2 == 1) hits["swap_second_half"]++;
        end
      end
    end
  end

  // WORD EDGE
  // At clk edge w the codes seen were held over word w - 1; decisions of word w go out.
  always @(posedge clk) begin
    if (!rst_n) begin
      word = -1;
    end else begin
      word++;
      if (word >= 1) begin
        automatic longint w = word - 1;
        for (int p = 0; p < PINS; p++) begin
          automatic int d = int'(rx_delay[7 * p +: 7]);
          automatic int earlier = w == 0 ? d : delay_of_word[p][(w - 1) % HIST];
          if (d - earlier > 64 || earlier - d > 64) hits["delay_jump"]++;
          delay_of_word[p][w % HIST] = d;
          for (int s = 0; s < 2; s++) begin
            automatic int v = int'(s == 0 ? rx_vref_e[7 * p +: 7] : rx_vref_o[7 * p +: 7]);
            automatic int previous_slot = int'((w + HIST - 1) % HIST);
            if (w == 0 || v != vref_of_word[p][s][previous_slot]) begin
              bit ignored;
              // The level is taken just before the word starts: at 8 w exactly the ring slot
              // of word w still holds the codes of word w - HIST.
              vref_start[p][s][w % HIST] = w == 0 ? real'(v) : vref_level(p, s, 8.0 * w - 1.0e-3, ignored);
              vref_since[p][s][w % HIST] = w;
              if (tracking_watch && (w < grant_word || w > grant_word + 64)) hits["change_outside_grant"]++;
            end else begin
              vref_start[p][s][w % HIST] = vref_start[p][s][previous_slot];
              vref_since[p][s][w % HIST] = vref_since[p][s][previous_slot];
            end
            vref_of_word[p][s][w % HIST] = v;
          end
          if (tracking_watch && d != earlier && (w < grant_word || w > grant_word + 64))
            hits["change_outside_grant"]++;
          if (dec_use[p] && unsettled_word[p]) begin
            hits["unsettled_use"]++;
            if (debug) begin
              $display("unsettled use: word %0d pin %0d idle %0d wait %0d history %07b kind %0d",
                       w, p, dut.idle_left, dut.engine.wait_words, dut.engine.ok_history, dut.engine.kind);
              for (longint k = w - 8; k <= w; k++)
                $display("  word %0d delay %0d vref %0d/%0d", k, delay_of_word[p][k % HIST],
                         vref_of_word[p][0][k % HIST], vref_of_word[p][1][k % HIST]);
            end
          end
          if (dec_use[p]) dec_uses++;
        end
        if (idle_grant) grant_word = w + 1;
      end
      rx_dec <= decide_word(word);
      if (scan_pt_valid) note_point(scan_pt);
    end
  end

  // SCAN POINTS
  function automatic void note_point(logic [31:0] record);
    int p = int'(record[23:20]);
    if (debug)
      $display("%0d scan record pin %0d slicer %0d axis %0d pass %0d delay %0d vref %0d reduced %0d%s%s", word, p,
               record[19], record[18], record[17], record[16:10], record[9:3], record[2],
               record[30] ? " complete" : "", record[31] ? " restart" : "");
    if (p >= PINS) hits["scan_pin"]++;
    else if (record[31]) scan_restarts++;
    else begin
      scan_points++;
      if (record[2]) reduced_points++;
      if (record[30]) begin
        scan_complete++;
        complete_of_pin[p]++;
      end
    end
  endfunction

  // RUN CONTROL
  task automatic power_on();
    rst_n <= 1'b0;
    traffic_on = 0;
    tracking_watch = 0;
    expected.delete();
    expected_second = 0;
    // Released between the mid-word clk2x edge and the next clk edge, which is then
    // edge 0 of both clocks.
    repeat (8) @(posedge clk);
    @(negedge clk);
    #100;
    rst_n <= 1'b1;
    @(posedge clk);
  endtask

  task automatic train(longint limit, output bit ok, output longint taken);
    longint start;
    reg_write(CTRL, 16'h0001);
    start = word;
    @(posedge clk);
    while (!trained && word - start < limit) @(posedge clk);
    taken = word - start;
    ok = trained;
  endtask

  function automatic void check(bit condition, string what);
    if (!condition) failures.push_back(what);
  endfunction

  // true eye of a pin at its present VREF codes: delay edges where both slicers pass
  task automatic true_delay_eye(int p, int ve, int vo, logic [23:0] free, output int low, output int high);
    int centre = int'(rx_delay[7 * p +: 7]);
    low = centre;
    high = centre;
    while (low > 0 && ideal_pass(p, 0, low - 1, ve, free) && ideal_pass(p, 1, low - 1, vo, free)) low--;
    while (high < 127 && ideal_pass(p, 0, high + 1, ve, free) && ideal_pass(p, 1, high + 1, vo, free)) high++;
  endtask

  task automatic true_vref_eye(int p, int s, int delay_code, int vref, logic [23:0] free, output int low, output int high);
    low = vref;
    high = vref;
    while (low > 0 && ideal_pass(p, s, delay_code, low - 1, free)) low--;
    while (high < 127 && ideal_pass(p, s, delay_code, high + 1, free)) high++;
  endtask

  // DEBUG
  bit debug = 0;
  always @(posedge clk)
    if (debug && dut.engine_done)
      $display("%0d point kind %0d pattern %0d pins %09b pass %09b %09b maj %09b scan %0d", word, dut.engine.kind,
               dut.engine.pattern, dut.engine.pins, dut.pass_e, dut.pass_o, dut.majority, dut.scan.state);

  logic [3:0] last_seq_state = 0;
  always @(posedge clk) begin
    if (debug && dut.sequencer.state != last_seq_state)
      $display("%0d seq %0d pin %0d", word, dut.sequencer.state, dut.sequencer.pin);
    last_seq_state <= dut.sequencer.state;
  end
  logic [3:0] last_track_state = 0;
  always @(posedge clk) begin
    if (debug && dut.track.state != last_track_state && dut.track.state != 4'd0)
      $display("%0d tracker %0d solve pin %0d", word, dut.track.state, dut.track.solve_pin);
    last_track_state <= dut.track.state;
  end
  always @(posedge clk)
    if (debug && (dut.seq_solve_start || dut.track_solve_start))
      $display("%0d solve pin %0d warm %0d centre taps %0d %0d %0d %0d table %06x -> levels %0d %0d %0d", word, dut.table_pin,
               dut.tracking, $signed(dut.cursors[32 +: 8]), $signed(dut.cursors[40 +: 8]), $signed(dut.cursors[48 +: 8]),
               $signed(dut.cursors[56 +: 8]), dut.pin_table, $signed(dut.levels[12 +: 12]) / 8,
               $signed(dut.levels[36 +: 12]) / 8, $signed(dut.levels[60 +: 12]) / 8);
  // CASES
  `include "control_cases.svh"

  initial begin
    string name = "train";
    hits["unsettled_use"] = 0;
    hits["vref_unsettled_user"] = 0;
    hits["delay_jump"] = 0;
    hits["swap_second_half"] = 0;
    hits["line_bits"] = 0;
    hits["change_outside_grant"] = 0;
    hits["user_without_data"] = 0;
    hits["scan_pin"] = 0;
    void'($value$plusargs("case=%s", name));
    debug = $test$plusargs("debug");
    default_channel();
    run_case(name);
    foreach (hits[key]) $display("assert.%s = %0d", key, hits[key]);
    foreach (failures[k]) $display("failed: %s", failures[k]);
    begin
      int total = 0;
      foreach (hits[key]) total += hits[key];
      $display("control.case_pass = %0d", total == 0 && failures.size() == 0);
      if (total > 0 || failures.size() > 0) $fatal(1, "case %s failed", name);
    end
    $finish;
  end

endmodule
