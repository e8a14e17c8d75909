// Testbench of the byte: desmo_host driving the real-number model of its far end.
`timescale 1ps/1ps
module ds_bench;
  import ds_model_pkg::*;

  // REGISTERS OF THE LOGIC
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, FAIL_REG = 8'h02, START_DELAY = 8'h03,
                         SOLVE_PU = 8'h06, SOLVE_TR = 8'h07, INTERVAL = 8'h08,
                         PIN_BASE = 8'h40;
  localparam logic [15:0] TRAIN = 16'h01, TRACK = 16'h02, PRBS = 16'h04, DBI = 16'h08, SCAN = 16'h10;
  localparam int DELAY_REG = 0, VREF_E_REG = 1, VREF_O_REG = 2, TABLE_LO_REG = 3, TABLE_HI_REG = 4,
                 LATENCY_REG = 5;
  localparam int CLIP_WORDS = 4096;             // words at a ladder end before it counts as a clip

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

  desmo_host host (.*);

  // MODEL
  ds_params     params;
  ds_byte       model;
  ds_scan_check scans;
  ds_traffic    traffic;

  // SETTINGS
  string  mode = "train";
  string  params_file = "";
  int     seed = 1;
  bit     noisy = 1;
  real    temperature, supply;

  // RUN STATE
  bit     model_on = 0;
  longint half = -1, word = -1;
  bit     latency_known[PINS];
  int     latency[PINS];                        // K = L - 8 D_BENCH
  bit     verbose = 0;
  int     reported = 0;
  bit     traffic_on = 0, line_check = 0, dbi_on = 0;
  logic [71:0] expected[$];
  bit     expected_second = 0;
  bit     unsettled_of_word[16][PINS];
  string  unsettled_why[16][PINS];              // first unsettled decision of the word, for the report
  int     previous_delay[PINS];
  int     previous_vref[PINS][2];
  int     data_delay[PINS], data_vref[PINS][2];  // codes live during the latest user word
  int     end_words[PINS];
  longint grant_word = -1000;
  bit     watch_grants = 0;
  longint changes_outside_grants = 0;
  int     stage = 0;                            // 0 power-up, 1 ramp, 2 hot, 3 after the step

  // DUMPS
  int     scan_log = 0, code_trace = 0;         // file handles, 0 when off
  logic [44:0] traced[PINS];                    // {trained, table, vref_o, vref_e, delay} last written

  // COUNTS
  longint errors[PINS], bits_checked[PINS];
  longint decisions = 0;
  int     hits[string];
  string  failures[$];
  int     swaps = 0;
  int     swaps_of_stage[4];
  real    swap_time[$], swap_temp[$], swap_vdd[$];
  int     swap_pins[$];

  // CLOCKS
  // clk2x rises with every clk rising edge and once halfway
  always begin
    clk = 1'b1; clk2x = 1'b1; #250;
    clk2x = 1'b0; #250;
    clk = 1'b0; clk2x = 1'b1; #250;
    clk2x = 1'b0; #250;
  end

  // MODEL AT EVERY HALF-WORD
  // Runs on clk2x rising edges with the values the logic holds just before the edge.
  // Grid time 0 is the first clk2x edge after reset release, halfway through the clk cycle
  // of word 0; half-word h launches UIs 4h..4h+3 at grid time 4h UI, the first half of
  // word w at h = 2w. At that edge the model takes the logic's codes and sets the rx_dec of
  // word w, which the logic samples at the clk edge ending the word, with the dec_use it
  // shows during the word.
  always @(posedge clk2x) begin
    if (!model_on || !rst_n) begin
      half = -1;
      word = -1;
    end else begin
      half++;
      launch_half();
      if (half % 2 == 0) begin
        word = half / 2;
        take_word();
        rx_dec <= decide_word(word);
      end else begin
        check_use((half - 1) / 2);
      end
    end
  end

  function automatic void report(string message);
    if (verbose && reported < 50) $display("at %0d ns: %s", $time / 1000, message);
    reported++;
  endfunction

  function automatic void launch_half();
    for (int s = 0; s < 4; s++) begin
      longint n = 4 * half + s;
      for (int pin = 0; pin < PINS; pin++) model.launch(n, pin, int'(phy_code[12 * pin + 3 * s +: 3]), phy_user);
      model.launch_outer(n);
    end

    // line bits of user data against the reference DBI encoder
    if (phy_user && line_check) begin
      if (expected.size() == 0) hits["line_bits"]++;
      else begin
        for (int s = 0; s < 4; s++)
          for (int pin = 0; pin < PINS; pin++)
            if ((phy_code[12 * pin + 3 * s +: 3] >= 3'd4) != expected[0][9 * (4 * expected_second + s) + pin])
              hits["line_bits"]++;
        if (expected_second) void'(expected.pop_front());
        expected_second = !expected_second;
      end
    end

    // table swaps
    if (table_swap != '0) begin
      if (half % 2 == 1) hits["swap_second_half"]++;
      report($sformatf("table_swap %b at half-word %0d", table_swap, half));
      swaps++;
      swaps_of_stage[stage]++;
      swap_time.push_back(half * 4 * UI * 1.0e-6);
      swap_temp.push_back(params.temp);
      swap_vdd.push_back(params.vdd);
      swap_pins.push_back(int'(table_swap));
    end
  endfunction

  function automatic void take_word();
    if (idle_grant) grant_word = word;
    for (int pin = 0; pin < PINS; pin++) begin
      int delay = int'(rx_delay[7 * pin +: 7]);
      int step = delay - previous_delay[pin];
      int vref_e = int'(rx_vref_e[7 * pin +: 7]);
      int vref_o = int'(rx_vref_o[7 * pin +: 7]);
      if (word > 0 && (step > 64 || step < -64)) hits["delay_jump"]++;
      if (watch_grants && word > 0 && (word < grant_word || word > grant_word + 64)
          && (delay != previous_delay[pin] || vref_e != previous_vref[pin][0] || vref_o != previous_vref[pin][1]))
        changes_outside_grants++;
      previous_vref[pin][0] = vref_e;
      previous_vref[pin][1] = vref_o;
      model.strobes[pin].set(word, delay);
      if (phy_user) begin
        data_delay[pin] = delay;
        data_vref[pin][0] = vref_e;
        data_vref[pin][1] = vref_o;
        step_watch(pin, delay);
      end
      model.dacs[pin][0].set(word, int'(rx_vref_e[7 * pin +: 7]));
      model.dacs[pin][1].set(word, int'(rx_vref_o[7 * pin +: 7]));
      previous_delay[pin] = delay;

      // a delay code held at a ladder end must raise fail
      end_words[pin] = trained && (delay == 0 || delay == 127) ? end_words[pin] + 1 : 0;
      if (end_words[pin] == CLIP_WORDS && !fail) hits["delay_clip_silent"]++;
    end
    if (scan_pt_valid) begin
      scans.now_us = word * WORD * 1.0e-6;
      scans.point(scan_pt);
    end
    if (code_trace != 0) trace_codes();
  endfunction

  // A pin's line every 64 words and whenever its codes, table or trained flag change. The
  // table is read from the logic's pin bank by hierarchical name, as no port carries it.
  function automatic void trace_codes();
    for (int pin = 0; pin < PINS; pin++) begin
      logic [23:0] pin_table = host.tables[24 * pin +: 24];
      logic [44:0] now = {trained, pin_table, rx_vref_o[7 * pin +: 7], rx_vref_e[7 * pin +: 7],
                          rx_delay[7 * pin +: 7]};
      if (word % 64 != 0 && now === traced[pin]) continue;
      traced[pin] = now;
      $fdisplay(code_trace, "%.3f %0d %0d %0d %0d %06h %0d %0d %.3f %.4f", word * WORD * 1.0e-6, pin,
                rx_delay[7 * pin +: 7], rx_vref_e[7 * pin +: 7], rx_vref_o[7 * pin +: 7], pin_table, trained,
                phy_user, temperature, supply);
    end
  endfunction

  // dec_use at the clk edge where the logic samples the rx_dec of word w
  function automatic void check_use(longint w);
    for (int pin = 0; pin < PINS; pin++) begin
      if (dec_use[pin]) scans.used(pin, w);
      if (dec_use[pin] && unsettled_of_word[w % 16][pin]) begin
        hits["unsettled_use"]++;
        report($sformatf("pin %0d word %0d used with unsettled decisions (%s)", pin, w, unsettled_why[w % 16][pin]));
      end
    end
  endfunction

  // Decisions of word w: strobe edges m = 8 (w - D_BENCH) + j, j = 0..7.
  function automatic logic [71:0] decide_word(longint w);
    logic [71:0] dec = '0;
    longint first = 8 * (w - D_BENCH);
    for (int pin = 0; pin < PINS; pin++) unsettled_of_word[w % 16][pin] = 0;
    if (first < 0) return dec;
    for (int pin = 0; pin < PINS; pin++)
      for (int j = 0; j < 8; j++) begin
        longint m = first + j;
        bit value = model.decide(pin, m);
        dec[8 * pin + j] = value;
        decisions++;
        if (model.last_unknown) hits["decision_unknown"]++;
        if (model.last_unsettled && !unsettled_of_word[w % 16][pin]) begin
          unsettled_of_word[w % 16][pin] = 1;
          if (verbose)
            unsettled_why[w % 16][pin] = model.last_vref_unsettled
              ? $sformatf("edge %0d: VREF %.2f mV from code %0d", m, model.last_vref
                          - params.dac[model.dacs[pin][m & 1].code_at(model.last_instant)],
                          model.dacs[pin][m & 1].code_at(model.last_instant))
              : $sformatf("edge %0d: delay code %0d changed within %.0f ps", m, model.strobes[pin].code_at(m * UI),
                          CLOCK_FLIGHT);
        end
        scans.note(pin, m, model.strobes[pin].code_at(m * UI),
                   model.dacs[pin][m & 1].code_at(model.last_instant), !model.last_unsettled,
                   model.last_flipped);
        if (latency_known[pin]) begin
          longint n = m - latency[pin];
          if (n >= 0 && model.lines[pin].user_at(n)) begin
            bits_checked[pin]++;
            if (value != model.lines[pin].bit_at(n)) errors[pin]++;
            if (model.last_vref_unsettled) begin
              hits["vref_unsettled_user"]++;
              report($sformatf("pin %0d decision %0d on user UI %0d: VREF %.2f mV, code %0d at %.2f mV",
                               pin, m, n, model.last_vref, model.dacs[pin][m & 1].code_at(model.last_instant),
                               params.dac[model.dacs[pin][m & 1].code_at(model.last_instant)]));
            end
          end
        end
      end
    return dec;
  endfunction

  // TRAFFIC
  always @(posedge clk) begin
    bit valid, grant;
    logic [63:0] data;
    if (traffic_on && rst_n) begin
      traffic.next(valid, grant, data);
      user_valid <= valid;
      idle_grant <= grant;
      user_data <= data;
      if (valid && line_check) expected.push_back(ds_traffic::line_bits(data, dbi_on));
    end else begin
      user_valid <= 1'b0;
      idle_grant <= 1'b0;
    end
  end

  // REGISTER PORT
  task automatic reg_write(logic [7:0] address, logic [15:0] data);
    @(posedge clk);
    reg_addr <= address;
    reg_wdata <= data;
    reg_we <= 1'b1;
    @(posedge clk);
    reg_we <= 1'b0;
  endtask

  task automatic reg_read(logic [7:0] address, output logic [15:0] data);
    @(posedge clk);
    reg_addr <= address;
    @(posedge clk);
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic pin_read(int pin, int field, output int value);
    logic [15:0] data;
    reg_read(PIN_BASE + 8'(8 * pin + field), data);
    value = int'(data);
  endtask

  // RUN CONTROL
  function automatic void conditions(real temp, real vdd);
    temperature = temp;
    supply = vdd;
    params.at(temp, vdd);
  endfunction

  function automatic void clear_counts();
    foreach (errors[pin]) begin
      errors[pin] = 0;
      bits_checked[pin] = 0;
      end_words[pin] = 0;
      previous_delay[pin] = 0;
    end
    foreach (swaps_of_stage[k]) swaps_of_stage[k] = 0;
    swaps = 0;
    swap_time.delete();
    swap_temp.delete();
    swap_vdd.delete();
    swap_pins.delete();
    expected.delete();
    expected_second = 0;
    decisions = 0;
    changes_outside_grants = 0;
    stage = 0;
  endfunction

  // Fresh model and logic at a temperature and supply; returns with word 0 just taken.
  task automatic power_on(real temp, real vdd);
    model_on = 0;
    traffic_on = 0;
    line_check = 0;
    foreach (latency_known[pin]) latency_known[pin] = 0;
    rst_n <= 1'b0;
    conditions(temp, vdd);
    model = new(params, seed, noisy);
    scans = new(model);
    scans.verbose = verbose;
    scans.log = scan_log;
    traffic = new(seed);
    clear_counts();
    repeat (8) @(posedge clk);
    model_on = 1;

    // release between edges, so the logic and the model see it at the same edges
    #100 rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
  endtask

  task automatic wait_words(longint count);
    repeat (count) @(posedge clk);
  endtask

  // Power-up training; ok when trained rises without fail within the limit. Scan points
  // of the power-up are judged at its end, with the latencies the logic then reports.
  task automatic train(longint limit, output bit ok, output longint words_taken,
                       input logic [15:0] control = TRAIN);
    longint start_word;
    scans.deferred = 1;
    reg_write(CTRL, control);
    start_word = word;
    while (!trained && !fail && word - start_word < limit) @(posedge clk);
    words_taken = word - start_word;
    ok = trained && !fail;
    read_latencies();
    scans.release_held();
  endtask

  // A latency register counts once it puts the decision on a UI already launched.
  task automatic read_latencies();
    int value;
    for (int pin = 0; pin < PINS; pin++) begin
      pin_read(pin, LATENCY_REG, value);
      latency[pin] = value - 8 * D_BENCH;
      latency_known[pin] = value >= 16 && value <= 8 * D_BENCH + 64;
      scans.latency[pin] = latency_known[pin] ? latency[pin] : 1 << 20;
    end
  endtask

  // Full rescan of every pin; ok when each pin completes a scan within the limit.
  task automatic rescan(longint limit, logic [15:0] control, output bit ok);
    int previous_count[PINS];
    longint start_word = word;
    bit done = 0;
    foreach (previous_count[pin]) previous_count[pin] = scans.complete_of_pin[pin];
    reg_write(CTRL, control | SCAN);
    while (!done && word - start_word < limit) begin
      wait_words(64);
      done = 1;
      foreach (previous_count[pin]) if (scans.complete_of_pin[pin] <= previous_count[pin]) done = 0;
    end
    ok = done;
  endtask

  // FIGURES
  function automatic longint smallest_bits();
    longint least = bits_checked[0];
    foreach (bits_checked[pin]) if (bits_checked[pin] < least) least = bits_checked[pin];
    return least;
  endfunction

  function automatic longint total_errors();
    longint sum = 0;
    foreach (errors[pin]) sum += errors[pin];
    return sum;
  endfunction

  function automatic void print_hits();
    foreach (hits[name]) $display("assert.%s = %0d", name, hits[name]);
  endfunction

  function automatic int hit_count();
    int sum = 0;
    foreach (hits[name]) sum += hits[name];
    return sum;
  endfunction

  function automatic void finish_run();
    close_dumps();
    print_hits();
    foreach (failures[k]) $display("failed: %s", failures[k]);
    $display("run.assertion_hits = %0d", hit_count());
    $display("run.failed_checks = %0d", failures.size());
    $fflush();
    if (hit_count() > 0 || failures.size() > 0) $fatal(1, "%0d assertion hits, %0d failed checks", hit_count(), failures.size());
    $finish;
  endfunction

  // Noise-free eye of every pin at its data codes over its last 512 decisions: for each
  // slicer and phase shift, the smallest margin of the ones above and the zeros below. The
  // data codes are taken from the latest user word, because tracking may hold a probe's
  // codes at the moment of the dump.
  function automatic void dump_eye(int fd, string label);
    longint last = 8 * (word - D_BENCH) - 1;
    for (int pin = 0; pin < PINS; pin++) begin
      int delay = data_delay[pin];
      if (!latency_known[pin]) continue;
      for (int side = 0; side < 2; side++) begin
        int vref = data_vref[pin][side];
        for (int shift = -100; shift <= 100; shift += 2) begin
          real upper = 1.0e9, lower = 1.0e9;
          for (longint m = last - 511; m <= last; m++) begin
            if (int'(m & 1) != side) continue;
            if (model.lines[pin].bit_at(m - latency[pin])) begin
              real margin = model.margin(pin, m, delay, vref, shift, 1);
              if (margin < upper) upper = margin;
            end else begin
              real margin = model.margin(pin, m, delay, vref, shift, 0);
              if (margin < lower) lower = margin;
            end
          end
          if (upper < 1.0e8 && lower < 1.0e8)
            $fdisplay(fd, "%s %0d %s %0d %.3f %.3f", label, pin, side == 0 ? "e" : "o", shift, upper, lower);
        end
      end
    end
  endfunction

  // DUMP FILES
  function automatic int open_dump(string option, string file, string columns);
    int fd;
    if (file == "") return 0;
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", file);
    $fdisplay(fd, "# generated by desmo_bench +mode=%s +params=%s +seed=%0d +%s=%s", mode, params_file, seed,
              option, file);
    $fdisplay(fd, "%s", columns);
    return fd;
  endfunction

  function automatic void open_dumps();
    string scan_file = "", trace_file = "";
    void'($value$plusargs("scan_log=%s", scan_file));
    void'($value$plusargs("code_trace=%s", trace_file));
    scan_log = open_dump("scan_log", scan_file,
                         {"# point time_us scan pin slicer axis delay vref pass model complete restart\n",
                          "# edge time_us scan pin slicer delay vref_low vref_high"});
    code_trace = open_dump("code_trace", trace_file,
                           "# time_us pin delay vref_e vref_o table trained user temp_c vdd");
  endfunction

  function automatic void close_dumps();
    if (scan_log != 0) $fclose(scan_log);
    if (code_trace != 0) $fclose(code_trace);
    scan_log = 0;
    code_trace = 0;
  endfunction

  // MODES
  `include "ds_modes.svh"
  `include "ds_cases.svh"

  initial begin
    hits["unsettled_use"] = 0;
    hits["vref_unsettled_user"] = 0;
    hits["delay_jump"] = 0;
    hits["delay_clip_silent"] = 0;
    hits["swap_second_half"] = 0;
    hits["decision_unknown"] = 0;
    hits["line_bits"] = 0;
    hits["user_words_lost"] = 0;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("params=%s", params_file));
    void'($value$plusargs("seed=%d", seed));
    if ($test$plusargs("quiet")) noisy = 0;
    verbose = $test$plusargs("verbose");
    params = new();
    if (params_file == "") $fatal(1, "no +params=FILE");
    if (!params.load(params_file)) $fatal(1, "%s", params.error);
    open_dumps();
    case (mode)
      "train":   run_train();
      "long":    run_long();
      "compare": run_compare();
      "case":    run_cases();
      default:   $fatal(1, "unknown mode %s", mode);
    endcase
    finish_run();
  end
endmodule
