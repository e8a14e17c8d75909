// Logic bench cases, as tasks of ds_bench (doc/logic_bench.rst lists what each checks).

int     case_count = 0, case_failures = 0;
string  current_case;
bit     case_failed;
int     hits_at_start;
longint solve_pu_cycles = -1, solve_tr_cycles = -1;
longint case_train_words = 6000000;
localparam longint POWERUP_BUDGET_WORDS = 5000000;             // the byte's power-up, 5 ms
localparam logic [15:0] STATUS_BUSY = 16'h0008, STATUS_WARNING = 16'h0100;

function automatic void check(bit condition, string what);
  if (!condition) begin
    case_failed = 1;
    $display("case %s: %s", current_case, what);
  end
endfunction

function automatic bit selected(string wanted, string name);
  return wanted == "all" || wanted == name
         || (wanted.len() < name.len() && name.substr(0, wanted.len() - 1) == wanted);
endfunction

task automatic case_start(string name);
  current_case = name;
  case_failed = 0;
  hits_at_start = hit_count();
  params.clock_shift = 0.0;
  params.time_stretch = 1.0;
  params.ladder_low = 0.0;
  params.ladder_high = 0.0;
  watch_grants = 0;
endtask

task automatic case_end();
  logic [15:0] value;
  reg_read(SOLVE_TR, value);
  if (256 * longint'(value) > solve_tr_cycles) solve_tr_cycles = 256 * longint'(value);
  if (hit_count() != hits_at_start) check(0, $sformatf("%0d assertion hits", hit_count() - hits_at_start));
  $display("case.%s = %s", current_case, case_failed ? "fail" : "pass");
  case_count++;
  if (case_failed) case_failures++;
  traffic_on = 0;
  wait_words(8);
  model_on = 0;
endtask

// COMMON STEPS
task automatic train_case(output bit ok);
  longint taken;
  logic [15:0] value;
  train(case_train_words, ok, taken);
  reg_read(FAIL_REG, value);
  $display("case.%s.train_words = %0d", current_case, taken);
  if (fail) $display("case.%s.fail_code = %0d", current_case, value[7:0]);
  if (fail) $display("case.%s.fail_pin = %0d", current_case, value[11:8]);
endtask

task automatic run_traffic(longint count, bit grants, bit gaps);
  traffic.grants = grants;
  traffic.gaps = gaps;
  dbi_on = 1;
  line_check = 1;
  traffic_on = 1;
  wait_words(count);
endtask

task automatic drain_traffic();
  traffic_on = 0;
  wait_words(256);
  check(expected.size() == 0, $sformatf("%0d user words never reached the line", expected.size()));
endtask

// smallest noise-free margin of a pin at its present codes over its last 512 decisions
function automatic real pin_margin(int pin);
  longint last = 8 * (word - D_BENCH) - 1;
  real least = 1.0e9;
  int delay = model.strobes[pin].code_at(last * UI);
  for (longint m = last - 511; m <= last; m++) begin
    int vref = model.dacs[pin][m & 1].code_at(last * UI);
    bit value = model.lines[pin].bit_at(m - latency[pin]);
    real margin = model.margin(pin, m, delay, vref, 0.0, value);
    if (margin < least) least = margin;
  end
  return least;
endfunction

function automatic longint pin_errors(int skip);
  longint sum = 0;
  for (int pin = 0; pin < PINS; pin++) if (pin != skip) sum += errors[pin];
  return sum;
endfunction

task automatic wait_idle(longint limit, output bit idle);
  logic [15:0] status;
  longint start = word;
  idle = 0;
  while (!idle && word - start < limit) begin
    reg_read(STATUS, status);
    idle = (status & STATUS_BUSY) == 0;
    if (!idle) wait_words(256);
  end
endtask

// Ladder ends set between two code levels of the present point, in mV of slicer E's frame.
function automatic void ladder_between(int low_code, int high_code);
  params.ladder_low = 0.5 * (params.level[low_code] + params.level[low_code + 1]);
  params.ladder_high = 0.5 * (params.level[high_code] + params.level[high_code + 1]);
  params.at(temperature, supply);
endfunction

// POWER-UP FROM EVERY QUARTER-UI START CODE (R1)
task automatic case_powerup(int start_code);
  bit ok;
  logic [15:0] value;
  case_start($sformatf("powerup_start_%03d", start_code));
  power_on(params.point_temp[0], params.point_vdd[0]);
  reg_write(START_DELAY, 16'(start_code));
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    reg_read(SOLVE_PU, value);
    if (256 * longint'(value) > solve_pu_cycles) solve_pu_cycles = 256 * longint'(value);
    reg_write(CTRL, DBI);
    run_traffic(4096, 0, 1);
    drain_traffic();
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));
    for (int pin = 0; pin < PINS; pin++)
      check(pin_margin(pin) > 0.0, $sformatf("pin %0d eye closed at its codes", pin));
  end
  case_end();
endtask

// ONE SLICER THAT NEVER TOGGLES
task automatic case_dead_slicer();
  bit ok, idle;
  logic [15:0] value;
  localparam int DEAD = 3;
  case_start("dead_slicer");
  power_on(params.point_temp[0], params.point_vdd[0]);
  model.slicers[DEAD][1].stuck = 1;
  train_case(ok);
  check(fail, "no fail within the bench's limit");
  reg_read(FAIL_REG, value);
  check(value[11:8] == 4'(DEAD), $sformatf("FAIL names pin %0d", value[11:8]));
  check(value[7:0] != 0, "fail code 0");
  wait_idle(POWERUP_BUDGET_WORDS, idle);
  check(idle, "logic still busy long after the fail");

  // the other pins must carry traffic at the codes they trained to
  if (fail) begin
    read_latencies();
    reg_write(CTRL, DBI);
    run_traffic(4096, 0, 1);
    drain_traffic();
    check(pin_errors(DEAD) == 0, $sformatf("%0d errors on the pins that trained", pin_errors(DEAD)));
  end
  case_end();
endtask

// CLIPPED VREF SEARCH (R6)
// The ladder is squeezed so codes 2 and 5 settle beyond its ends.
task automatic case_vref_clip();
  bit ok, idle;
  logic [15:0] value;
  case_start("vref_clip");
  power_on(params.point_temp[0], params.point_vdd[0]);
  ladder_between(2, 4);
  train_case(ok);
  check(!ok && fail, "training did not fail");
  reg_read(FAIL_REG, value);
  check(value[7:0] != 0, "fail code 0");
  wait_idle(POWERUP_BUDGET_WORDS, idle);
  check(idle, "logic still busy long after the fail");
  case_end();
endtask

// CODE LEVELS BEYOND THE LADDER AT THE OUTER CODES (E1)
// Codes 1 and 6 settle beyond the ladder's ends, codes 2 to 5 inside.
task automatic case_outer_levels();
  bit ok;
  logic [15:0] status;
  case_start("outer_levels");
  power_on(params.point_temp[0], params.point_vdd[0]);
  ladder_between(1, 5);
  train_case(ok);
  check(ok, "training did not finish");
  reg_read(STATUS, status);
  check((status & STATUS_WARNING) != 0, "no level warning");
  if (ok) begin
    reg_write(CTRL, DBI);
    run_traffic(4096, 0, 1);
    drain_traffic();
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));
  end
  case_end();
endtask

// DELAY CODE DRIVEN TO EACH END (R3)
// The slicer clocks drift early (late) by more than the codes left above (below) the
// trained code plus 0.66 UI, so the centre leaves the range: the code must saturate and
// flag, never wrap.
task automatic case_delay_end(bit high);
  bit ok;
  int trained_code, extreme, reached;
  real drift;
  case_start(high ? "delay_end_high" : "delay_end_low");
  power_on(params.point_temp[0], params.point_vdd[0]);
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    pin_read(0, DELAY_REG, trained_code);
    extreme = high ? 127 : 0;
    drift = model.strobes[0].delay(0, extreme) - model.strobes[0].delay(0, trained_code);
    drift = drift + (high ? 82.5 : -82.5);
    reg_write(CTRL, TRACK | DBI);
    traffic.grants = 1;
    traffic.gaps = 1;
    line_check = 1;
    dbi_on = 1;
    traffic_on = 1;
    for (int k = 0; k <= 100; k++) begin
      params.clock_shift = -drift * k / 100.0;
      params.at(temperature, supply);
      wait_words(1000);
    end
    wait_words(50000);
    for (int pin = 0; pin < PINS; pin++) begin
      pin_read(pin, DELAY_REG, reached);
      check(reached == extreme, $sformatf("pin %0d delay code %0d, not %0d", pin, reached, extreme));
    end
    check(fail, "no flag raised at the end of the range");
  end
  case_end();
endtask

// GRANTS (R5, S1)
// Tracking works only inside granted slots; without grants the starved flag rises and
// traffic continues.
task automatic case_grants(string name, bit grants, bit gaps);
  bit ok;
  longint start, starved_at = -1, starved_late = 0;
  case_start(name);
  power_on(params.point_temp[0], params.point_vdd[0]);
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    reg_write(INTERVAL, grants ? 16'd8 : 16'd4);
    reg_write(CTRL, TRACK | DBI);
    watch_grants = 1;
    traffic.grants = grants;
    traffic.gaps = gaps;
    line_check = 1;
    dbi_on = 1;
    traffic_on = 1;
    start = word;
    while (word - start < 60000) begin
      @(posedge clk);
      if (starved && starved_at < 0) starved_at = word - start;
      if (starved && word - start > 4096) starved_late++;
    end
    drain_traffic();
    check(changes_outside_grants == 0, $sformatf("%0d code changes outside granted slots", changes_outside_grants));
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));
    if (grants) begin
      if (!gaps) check(starved_late == 0, "starved while slots were granted");
    end else begin
      check(starved_at >= 0 && starved_at <= 4 * 256 + 256, "starved did not rise within the interval");
    end
  end
  case_end();
endtask

// DBI IN TRAFFIC, BYPASSED IN PRBS AND TRAINING (R10)
task automatic case_dbi();
  bit ok;
  longint inverted = 0, newest, taken;
  bit same[PINS][PINS];
  case_start("dbi");
  power_on(params.point_temp[0], params.point_vdd[0]);
  train(case_train_words, ok, taken, TRAIN | DBI);
  check(ok, "training with dbi_en set did not finish");
  if (ok) begin
    run_traffic(4096, 0, 1);
    drain_traffic();
    newest = model.lines[8].last();
    for (longint n = newest - 8000; n <= newest; n++) inverted += model.lines[8].bit_at(n);
    check(inverted > 0, "the DBI pin never inverted a byte");
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));

    // PRBS7 (x^7 + x^6 + 1) on every pin, each in its own phase
    line_check = 0;
    reg_write(CTRL, PRBS | DBI);
    wait_words(512);
    newest = model.lines[0].last();
    foreach (same[i, j]) same[i][j] = 1;
    for (int pin = 0; pin < PINS; pin++) begin
      int broken = 0;
      for (longint n = newest - 2047; n <= newest; n++) begin
        if (model.lines[pin].bit_at(n) != (model.lines[pin].bit_at(n - 6) ^ model.lines[pin].bit_at(n - 7))) broken++;
        for (int other = 0; other < PINS; other++)
          if (model.lines[pin].bit_at(n) != model.lines[other].bit_at(n)) same[pin][other] = 0;
      end
      check(broken == 0, $sformatf("pin %0d: %0d bits break the PRBS7 recurrence", pin, broken));
    end
    for (int pin = 0; pin < PINS; pin++)
      for (int other = pin + 1; other < PINS; other++)
        check(!same[pin][other], $sformatf("pins %0d and %0d carry the same PRBS phase", pin, other));
  end
  case_end();
endtask

// TWO TABLE SWAPS OVER A RAMP AND A STEP (R9)
// The step and coupled responses slow by up to 2.0 times over the ramp and 2.4 times after
// the supply step, on top of the file's own drift, so that the solved table changes (on the
// synthetic tt file the reference solver moves from two-level drive to 1 1 0 0 7 7 6 5 and
// then 2 2 0 0 7 7 5 5).
task automatic case_table_swaps();
  bit ok;
  longint ramp = 120000;
  case_start("table_swaps");
  power_on(params.point_temp[0], params.point_vdd[0]);
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    reg_write(CTRL, TRACK | DBI);
    traffic.grants = 1;
    traffic.gaps = 1;
    line_check = 1;
    dbi_on = 1;
    traffic_on = 1;
    stage = 1;
    for (longint k = 0; k <= ramp; k += 1000) begin
      params.time_stretch = 1.0 + 1.0 * k / ramp;
      conditions(95.0 * k / ramp, params.vdd_corner);
      wait_words(1000);
    end
    stage = 3;
    params.time_stretch = 2.4;
    conditions(95.0, params.vdd_step);
    wait_words(100000);
    drain_traffic();
    check(swaps_of_stage[1] >= 1, "no table swap during the ramp");
    check(swaps_of_stage[3] >= 1, "no table swap after the step");
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));
  end
  case_end();
endtask

// SUPPLY STEP DURING A MARGIN SCAN (E3)
// Names are kept in an array: a ?: of string literals of unequal length pads them as packed
// vectors, which put NULs in the name.
string scan_step_names[3] = '{"scan_step_start", "scan_step_middle", "scan_step_end"};
string corner_names[3] = '{"powerup_tt", "powerup_ss", "powerup_ff"};

// A rescan of the byte, requested, with tracking's other work between its points
localparam longint RESCAN_WORDS = 8000000;

// where: 0 before the first point, 1 at half the points of a reference scan, 2 two points
// before its end.
task automatic case_scan_step(int where);
  bit ok;
  int wanted;
  longint start;
  case_start(scan_step_names[where]);
  power_on(95.0, params.vdd_corner);
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    reg_write(CTRL, TRACK | DBI);
    traffic.grants = 1;
    traffic.gaps = 1;
    line_check = 1;
    dbi_on = 1;
    traffic_on = 1;
    rescan(RESCAN_WORDS, TRACK | DBI, ok);
    check(ok, "reference scan did not complete");
    wanted = where == 0 ? 0 : where == 1 ? scans.last_points[0] / 2 : scans.last_points[0] - 2;
    scans.worst_steps = 0;
    fork
      rescan(RESCAN_WORDS, TRACK | DBI, ok);
      begin
        start = word;
        while (scans.open_points[0] < wanted && word - start < RESCAN_WORDS) @(posedge clk);
        conditions(95.0, params.vdd_step);
      end
    join
    check(ok, "scan with the step did not complete");
    check(scans.worst_steps <= 2, $sformatf("scan edge %0d steps from the model's eye", scans.worst_steps));
    $display("case.%s.restarts = %0d", current_case, scans.restarts);
    drain_traffic();
  end
  case_end();
endtask

// POWER-UP OF THE BYTE AT A CORNER'S PARAMETERS (G2)
// The bench runs this case on the committed tt, ss and ff files. The byte must train
// within the sequencer's time-outs and within 5 ms.

task automatic case_powerup_corner(string name);
  bit ok;
  longint taken;
  logic [15:0] value;
  case_start(name);
  power_on(params.point_temp[0], params.point_vdd[0]);
  train(case_train_words, ok, taken);
  $display("case.%s.train_words = %0d", current_case, taken);
  check(ok, "training did not finish without fail");
  if (fail) begin
    reg_read(FAIL_REG, value);
    $display("case.%s.fail_code = %0d", current_case, value[7:0]);
  end
  check(taken <= POWERUP_BUDGET_WORDS, $sformatf("power-up took %0d words", taken));
  if (ok) begin
    reg_read(SOLVE_PU, value);
    $display("case.%s.solve_pu_cycles = %0d", current_case, 256 * longint'(value));
    if (256 * longint'(value) > solve_pu_cycles) solve_pu_cycles = 256 * longint'(value);
  end
  case_end();
endtask

// RESCAN OF THE BYTE IN SLOTS OF 64 WORDS (G1)
// Every granted slot is the shortest the user may give, so no scan point fits in one;
// each pin's rescan must still complete, with the line clean.
task automatic case_short_slots();
  bit ok;
  longint start;
  case_start("short_slots");
  power_on(params.point_temp[0], params.point_vdd[0]);
  train_case(ok);
  check(ok, "training did not finish");
  if (ok) begin
    reg_write(CTRL, TRACK | DBI);
    traffic.slot_min = 64;
    traffic.slot_max = 64;
    traffic.grants = 1;
    traffic.gaps = 1;
    watch_grants = 1;
    line_check = 1;
    dbi_on = 1;
    traffic_on = 1;
    start = word;
    rescan(RESCAN_WORDS, TRACK | DBI, ok);
    check(ok, "a pin's rescan did not complete");
    $display("case.short_slots.rescan_words = %0d", word - start);
    drain_traffic();
    check(changes_outside_grants == 0, $sformatf("%0d code changes outside granted slots", changes_outside_grants));
    check(total_errors() == 0, $sformatf("%0d errors in traffic", total_errors()));
  end
  case_end();
endtask

// RUN
task automatic run_cases();
  string wanted = "all";
  int quarter = 9;
  void'($value$plusargs("case=%s", wanted));
  void'($value$plusargs("train_words=%d", case_train_words));
  void'($value$plusargs("quarter=%d", quarter));
  for (int code = 0; code < 128; code += quarter)
    if (selected(wanted, $sformatf("powerup_start_%03d", code))) case_powerup(code);
  if (selected(wanted, "dead_slicer")) case_dead_slicer();
  if (selected(wanted, "vref_clip")) case_vref_clip();
  if (selected(wanted, "outer_levels")) case_outer_levels();
  if (selected(wanted, "delay_end_high")) case_delay_end(1);
  if (selected(wanted, "delay_end_low")) case_delay_end(0);
  if (selected(wanted, "slots")) case_grants("slots", 1, 0);
  if (selected(wanted, "gaps")) case_grants("gaps", 1, 1);
  if (selected(wanted, "no_grants")) case_grants("no_grants", 0, 1);
  if (selected(wanted, "dbi")) case_dbi();
  if (selected(wanted, "table_swaps")) case_table_swaps();
  if (selected(wanted, "short_slots")) case_short_slots();
  foreach (corner_names[corner])
    if (selected(wanted, corner_names[corner])) case_powerup_corner(corner_names[corner]);
  foreach (scan_step_names[where])
    if (selected(wanted, scan_step_names[where])) case_scan_step(where);
  if (case_count == 0) $fatal(1, "no case named %s", wanted);
  $display("logic.cases = %0d", case_count);
  $display("logic.failures = %0d", case_failures);
  if (solve_pu_cycles >= 0) $display("logic.solve_pu_cycles = %0d", solve_pu_cycles);
  if (solve_tr_cycles >= 0) $display("logic.solve_tr_cycles = %0d", solve_tr_cycles);
endtask
