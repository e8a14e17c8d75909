// CASES of the control testbench, each with the answer the channel gives.

localparam longint TRAIN_LIMIT = 3000000;
localparam logic [23:0] REDUCED = {12'o5555, 12'o2222};

function automatic logic [23:0] table_of(int low, int high);
  return {high[8:0], low[14:0]};
endfunction

// Power-up, then every pin against the channel: latency at its delay code, and the
// delay and VREF centres against the noise-free eye of its table.
task automatic check_pins(string prefix, int tolerance);
  eye_margin = 2.5 * noise_rms;
  for (int p = 0; p < PINS; p++) begin
    int d, ve, vo, latency, low_table, high_table, width;
    int low, high, centre, v_low, v_high;
    logic [23:0] free;
    pin_read(p, 0, d);
    pin_read(p, 1, ve);
    pin_read(p, 2, vo);
    pin_read(p, 3, low_table);
    pin_read(p, 4, high_table);
    pin_read(p, 5, latency);
    pin_read(p, 7, width);
    free = table_of(low_table, high_table);
    $display("%s.pin%0d.delay = %0d", prefix, p, d);
    $display("%s.pin%0d.vref_e = %0d", prefix, p, ve);
    $display("%s.pin%0d.vref_o = %0d", prefix, p, vo);
    $display("%s.pin%0d.latency = %0d", prefix, p, latency);
    $display("%s.pin%0d.true_latency = %0d", prefix, p, true_latency(p, d));
    $display("%s.pin%0d.width = %0d", prefix, p, width);
    check(latency == true_latency(p, d), $sformatf("pin %0d latency %0d, channel %0d", p, latency, true_latency(p, d)));
    true_delay_eye(p, ve, vo, free, low, high);
    centre = (low + high) / 2;
    $display("%s.pin%0d.true_delay_edges = %0d %0d", prefix, p, low, high);
    check(d - centre <= tolerance && centre - d <= tolerance,
          $sformatf("pin %0d delay %0d, eye centre %0d", p, d, centre));
    check((d - width / 2) - low <= tolerance && low - (d - width / 2) <= tolerance
          && (d - width / 2 + width) - high <= tolerance && high - (d - width / 2 + width) <= tolerance,
          $sformatf("pin %0d scanned edges %0d %0d, eye %0d %0d", p, d - width / 2, d - width / 2 + width, low, high));
    // An eye that leaves the ladder is centred on reduced drive, levels 2 and 5. Within
    // three codes of a ladder end the point at the end may pass or fail on noise, so
    // either centre is right there.
    for (int s = 0; s < 2; s++) begin
      int v = s == 0 ? ve : vo;
      int full_low, full_high, low_r, high_r;
      bit full_ok, reduced_ok, at_end, near_end;
      true_vref_eye(p, s, d, v, free, full_low, full_high);
      true_vref_eye(p, s, d, v, REDUCED, low_r, high_r);
      at_end = full_low == 0 || full_high == 127;
      near_end = full_low <= 3 || full_high >= 124;
      full_ok = v - (full_low + full_high) / 2 <= tolerance && (full_low + full_high) / 2 - v <= tolerance;
      reduced_ok = v - (low_r + high_r) / 2 <= tolerance && (low_r + high_r) / 2 - v <= tolerance;
      $display("%s.pin%0d.true_vref_%s_edges = %0d %0d", prefix, p, s == 0 ? "e" : "o", full_low, full_high);
      $display("%s.pin%0d.reduced_vref_%s_edges = %0d %0d", prefix, p, s == 0 ? "e" : "o", low_r, high_r);
      check(near_end ? full_ok || reduced_ok : at_end ? reduced_ok : full_ok,
            $sformatf("pin %0d VREF %s %0d, eye %0d %0d, reduced-drive eye %0d %0d", p, s == 0 ? "E" : "O",
                      v, full_low, full_high, low_r, high_r));
    end
  end
endtask

task automatic case_train();
  bit ok;
  longint taken;
  int value;
  power_on();
  train(TRAIN_LIMIT, ok, taken);
  $display("train.trained = %0d", ok);
  $display("train.words = %0d", taken);
  reg_read(FAIL, value);
  $display("train.fail_code = 0x%02x", value & 255);
  $display("train.fail_pin = %0d", value >> 8);
  reg_read(SOLVE_PU, value);
  $display("train.solve_pu_cycles = %0d", 16 * value);
  check(ok && !fail, "power-up did not finish clean");
  if (ok) check_pins("train", 2);
  $display("train.scan_points = %0d", scan_points);
  $display("train.scan_complete = %0d", scan_complete);
  $display("train.scan_restarts = %0d", scan_restarts);
endtask

// Alignment from quarter-UI start codes across the range, both ends included, on pins whose
// flight times spread their latencies over four UI.
task automatic case_align();
  int starts [6] = '{0, 40, 49, 67, 117, 126};
  for (int p = 0; p < PINS; p++) flight[p] = 0.9 + 0.35 * p;
  foreach (starts[i]) begin
    bit ok;
    longint taken;
    power_on();
    reg_write(START_DELAY, 16'(starts[i]));
    train(TRAIN_LIMIT, ok, taken);
    check(ok && !fail, $sformatf("start %0d: power-up did not finish clean", starts[i]));
    $display("align.start%0d.words = %0d", starts[i], taken);
    for (int p = 0; p < PINS; p++) begin
      int d, latency;
      pin_read(p, 0, d);
      pin_read(p, 5, latency);
      check(latency == true_latency(p, d),
            $sformatf("start %0d pin %0d: latency %0d at delay %0d, channel %0d", starts[i], p, latency, d,
                      true_latency(p, d)));
      $display("align.start%0d.pin%0d = delay %0d latency %0d", starts[i], p, d, latency);
    end
  end
endtask

// Levels and cursors of pin 0 when its first solve starts, against the channel.
task automatic case_levels();
  bit ok;
  longint taken;
  logic [95:0] levels, cursors;
  int centre, quarter;
  power_on();
  reg_write(CTRL, 16'h0001);
  while (!(dut.seq_solve_start && dut.seq_pin == 4'd0)) @(posedge clk);
  levels = dut.levels;
  cursors = dut.cursors;
  centre = int'(rx_delay[6:0]);
  quarter = int'(dut.quarter);
  for (int c = 1; c <= 6; c++) begin
    real truth = level[0][c] - offset[0][0];
    int measured = int'($signed(levels[12 * c +: 12])) / 8;
    $display("levels.code%0d = %0d", c, measured);
    $display("levels.true%0d = %.2f", c, truth);
    check(measured - truth <= 1.0 && truth - measured <= 1.0,
          $sformatf("level %0d: %0d against %.2f", c, measured, truth));
  end
  // the offset estimate assumes levels 1..6 symmetric about the rails' midpoint, so its
  // answer for this channel is their mean
  begin
    real truth_mid = -offset[0][0];
    real mid = ($signed(levels[0 +: 12]) + $signed(levels[84 +: 12])) / 16.0;
    for (int c = 1; c <= 6; c++) truth_mid += level[0][c] / 6.0;
    $display("levels.rails_mid = %.2f", mid);
    $display("levels.true_rails_mid = %.2f", truth_mid);
    check(mid - truth_mid <= 1.0 && truth_mid - mid <= 1.0, "rails midpoint off by more than a code");
  end
  for (int ph = 0; ph < 3; ph++) begin
    int d = centre + (ph - 1) * quarter;
    for (int k = -1; k <= 2; k++) begin
      int saved [RING];
      real v, truth;
      int measured = int'($signed(cursors[8 * (4 * ph + k + 1) +: 8]));
      longint m = 1024;
      longint n = sampled_ui(0, m, d);
      foreach (saved[i]) saved[i] = code_of_ui[0][i];
      foreach (code_of_ui[0][i]) code_of_ui[0][i] = 3;
      code_of_ui[0][(n - k) % RING] = 5;
      v = line_at(0, instant(0, m, d));
      foreach (saved[i]) code_of_ui[0][i] = saved[i];
      truth = v - level[0][3];
      $display("levels.cursor%0d%s = %0d", ph, k < 0 ? "m1" : $sformatf("%0d", k), measured);
      $display("levels.true_cursor%0d%s = %.2f", ph, k < 0 ? "m1" : $sformatf("%0d", k), truth);
      check(measured - truth <= 1.5 && truth - measured <= 1.5,
            $sformatf("cursor phase %0d tap %0d: %0d against %.2f", ph, k, measured, truth));
    end
  end
  train(TRAIN_LIMIT, ok, taken);
endtask

// Tracking in traffic with granted slots: drift of the line, a changed post-cursor that
// changes the solved table, and a requested rescan of every pin.
task automatic case_track();
  bit ok;
  longint taken, start;
  int value, swaps_before;
  int complete_before [PINS];
  power_on();
  train(TRAIN_LIMIT, ok, taken);
  check(ok && !fail, "power-up did not finish clean");
  dbi_on = 1;
  reg_write(CTRL, 16'h000a);
  traffic_on = 1;
  tracking_watch = 1;
  start = word;

  // slow drift: every line 6 ps later over the run
  for (int k = 0; k < 200; k++) begin
    repeat (500) @(posedge clk);
    for (int p = 0; p < PINS; p++) flight[p] += 0.048 / 200.0 * 1.0;
  end
  $display("track.words_drift = %0d", word - start);

  // post-cursor change: the stand-in solver picks the other de-emphasis table
  swaps_before = swaps_seen;
  for (int p = 0; p < PINS; p++) cursor[p] = '{0.03, 0.90, 0.04, 0.03};
  start = word;
  while (swaps_seen < swaps_before + PINS && word - start < 2000000) @(posedge clk);
  $display("track.swap_words = %0d", word - start);
  check(swaps_seen >= swaps_before + PINS, "not every pin swapped its table after the cursor change");

  // rescan of every pin
  foreach (complete_before[p]) complete_before[p] = complete_of_pin[p];
  reg_write(CTRL, 16'h001a);
  start = word;
  begin
    bit all = 0;
    while (!all && word - start < 2000000) begin
      repeat (64) @(posedge clk);
      all = 1;
      foreach (complete_before[p]) if (complete_of_pin[p] <= complete_before[p]) all = 0;
    end
    $display("track.rescan_words = %0d", word - start);
    check(all, "rescan of every pin did not complete");
  end
  traffic_on = 0;
  repeat (400) @(posedge clk);
  tracking_watch = 0;
  reg_read(SOLVE_TR, value);
  $display("track.solve_tr_cycles = %0d", 16 * value);
  reg_read(SWAPS, value);
  $display("track.swaps = %0d", value);
  $display("track.user_words = %0d", user_words);
  $display("track.slots = %0d", slots);
  $display("track.decisions_checked = %0d", decisions_checked);
  $display("track.user_errors = %0d", user_errors);
  $display("track.dec_uses = %0d", dec_uses);
  $display("track.scan_restarts = %0d", scan_restarts);
  check(user_errors == 0, "errors on user data");
  check(decisions_checked > 1000000, "too few user decisions checked");
  check(!fail, "fail raised while tracking");
  check_pins("track", 3);
endtask

// No grant: starved rises after the interval and falls at the next grant.
task automatic case_starved();
  bit ok;
  longint taken, start;
  power_on();
  train(TRAIN_LIMIT, ok, taken);
  reg_write(INTERVAL, 16'd2);
  reg_write(CTRL, 16'h0002);
  grants_on = 0;
  traffic_on = 1;
  start = word;
  while (!starved && word - start < 4000) @(posedge clk);
  $display("starved.words = %0d", word - start);
  check(starved && word - start >= 512 && word - start <= 520, "starved did not rise after 512 words");
  grants_on = 1;
  start = word;
  while (starved && word - start < 4000) @(posedge clk);
  check(!starved, "starved stayed after a grant");
endtask

// A slicer that never toggles on pin 3: its alignment fails in its time-out while the
// other eight pins train.
task automatic case_stuck();
  bit ok;
  longint taken;
  int value;
  stuck[3] = 1;
  power_on();
  train(TRAIN_LIMIT, ok, taken);
  reg_read(FAIL, value);
  $display("stuck.fail_code = 0x%02x", value & 255);
  $display("stuck.fail_pin = %0d", value >> 8);
  check((value & 255) == 8'h11 && (value >> 8) == 3, "pin 3 did not end in the alignment fail code");
  reg_read(FAIL_PINS, value);
  $display("stuck.failed_pins = 0x%03x", value);
  check(value == 9'h008, "other pins failed");
  check(ok && fail, "power-up did not finish with fail");
  stuck[3] = 0;
endtask

// Every line drifts later until its eye lies past code 127 by two thirds of a UI: the
// delay codes must follow to 127 and stay there, with fail raised and no wrap.
task automatic case_delay_end();
  bit ok;
  longint taken, start;
  int d0, value;
  real drift;
  power_on();
  train(TRAIN_LIMIT, ok, taken);
  check(ok && !fail, "power-up did not finish clean");
  pin_read(0, 0, d0);
  drift = (127 - d0) * per_code[0] + 0.66;
  reg_write(CTRL, 16'h0002);
  traffic_on = 1;
  start = word;
  for (int k = 0; k < 100; k++) begin
    repeat (1000) @(posedge clk);
    for (int p = 0; p < PINS; p++) flight[p] += drift / 100.0;
  end
  repeat (50000) @(posedge clk);
  traffic_on = 0;
  repeat (400) @(posedge clk);
  for (int p = 0; p < PINS; p++) begin
    pin_read(p, 0, value);
    $display("delay_end.pin%0d.delay = %0d", p, value);
    check(value == 127, $sformatf("pin %0d delay %0d, not 127", p, value));
  end
  reg_read(FAIL, value);
  $display("delay_end.fail_code = 0x%02x", value & 255);
  check(fail, "no flag raised at the end of the range");
endtask

task automatic run_case(string name);
  case (name)
    "train": case_train();
    "align": case_align();
    "levels": case_levels();
    "track": case_track();
    "starved": case_starved();
    "stuck": case_stuck();
    "delay_end": case_delay_end();
    default: failures.push_back({"unknown case ", name});
  endcase
endtask
