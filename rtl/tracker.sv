// Drift tracking in granted idle slots: byte-wide probes, and re-centres, rescans, cursor refreshes and warm re-solves of one pin at a time.
module tracker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        scan_request,                   // pulse: rescan every pin
  input  logic        idle_grant,
  input  logic [7:0]  interval,                       // starved after this many 256-word units
  input  logic [8:0]  tracked,                        // trained pins that did not fail power-up

  output logic        active,
  output logic [6:0]  idle_left,
  output logic        starved,
  output logic [3:0]  step,
  output logic        abort,                          // a line step timed out, or tracking stops
  output logic [8:0]  following,                      // tracked pins not held at a range end

  // PROBES ON THE ENGINE
  output logic        probe_engage,
  output logic        probe_start,
  output logic        probe_high,                     // the pins' delays sit above their centres
  output logic        probe_ui,                       // this point checks the UI on the 1010 pattern
  input  logic        point_done,
  input  logic [8:0]  pass_e,
  input  logic [8:0]  pass_o,
  input  logic [8:0]  majority,
  input  logic [8:0]  majority_o,
  input  logic [8:0]  latency_odd,
  output logic [8:0]  low_failed,
  output logic [8:0]  high_failed,
  output logic [8:0]  nudge_up,                       // centres two codes toward the passing side
  output logic [8:0]  nudge_down,
  input  logic [8:0]  at_top,
  input  logic [8:0]  at_bottom,

  // SCAN UNIT
  output logic        scan_start,
  output logic [2:0]  scan_mode,
  output logic [8:0]  scan_pins,
  output logic        scan_pause,
  output logic        scan_resume,
  output logic        scan_cancel,
  input  logic        scan_ready,
  input  logic        scan_held,
  input  logic        scan_done,
  input  logic [8:0]  scan_failed,
  input  logic [3:0]  scan_reason,
  input  logic [8:0]  scan_clipped,

  // CURSORS
  output logic        measure_start,
  output logic [8:0]  measure_pins,
  output logic        measure_resume,
  input  logic        measure_busy,
  input  logic        measure_holding,
  input  logic        measure_done,
  input  logic [8:0]  measure_failed,
  input  logic [7:0]  measure_code,
  input  logic [3:0]  measure_pin,
  output logic        load_start,
  output logic [3:0]  solve_pin,
  input  logic        loaded,

  // SOLVER
  output logic        solve_start,
  input  logic        solve_done,
  input  logic [23:0] pin_table,                      // the table of solve_pin
  input  logic [23:0] new_table,
  output logic        write_table,

  // FAILURE
  output logic        failed,
  output logic [7:0]  fail_code,
  output logic [3:0]  fail_pin);

  localparam logic [2:0] LINE_MODE = 3'd2, FULL_MODE = 3'd3;
  localparam logic [3:0] IDLE = 4'd0, CHOOSE = 4'd2, CANCEL = 4'd3, MOVE = 4'd4, PROBE = 4'd9,
                         RECENTRE = 4'd10, REFRESH = 4'd11, RESOLVE = 4'd12, RESCAN = 4'd13;
  localparam logic [3:0] TIMED_OUT = 4'hf, LIMIT = 4'h4;
  localparam logic [3:0] PROBE_GRANTS = 4'd8;          // granted slots of other work between probe rounds
  localparam logic [3:0] REPROBE_GRANTS = 4'd4;        // the same after a round that moved a pin

  function automatic logic [3:0] lowest(input logic [8:0] pins);
    logic [3:0] n;
    n = '0;
    for (int p = 8; p >= 0; p--) if (pins[p]) n = 4'(p);
    return n;
  endfunction

  function automatic logic [8:0] lowest_one(input logic [8:0] pins);
    return pins & (~pins + 9'd1);
  endfunction

  // the first of pins after the one-hot pin, wrapping
  function automatic logic [8:0] after(input logic [8:0] pins, input logic [8:0] pin);
    logic [8:0] above;
    above = pins & ~((pin - 9'd1) | pin);
    return above != 9'd0 ? lowest_one(above) : lowest_one(pins);
  endfunction

  // GRANTED SLOTS
  // A grant seen at a clk edge leaves 64 idle words at the line source from the next
  // cycle on (the data path holds one word of user data behind the grant).
  always_ff @(posedge clk)
    if (!rst_n) idle_left <= '0;
    else if (idle_grant) idle_left <= 7'd64;
    else if (idle_left != 7'd0) idle_left <= idle_left - 7'd1;

  logic [7:0] starve_low, starve_high;
  always_ff @(posedge clk)
    if (!rst_n || !enable || idle_grant) begin
      starve_low <= '0;
      starve_high <= '0;
      starved <= 1'b0;
    end else begin
      starve_low <= starve_low + 8'd1;
      if (starve_low == 8'hff && starve_high != 8'hff) starve_high <= starve_high + 8'd1;
      if (interval != 8'd0 && starve_high >= interval) starved <= 1'b1;
    end

  // LINE STEPS
  // A probe round puts every followed pin half its width less two codes either side of
  // its centre. Each side is a majority of each slicer on the 1010 pattern, which must
  // show the pin's own UI (1 on slicer E and 0 on O for an even latency), and a PRBS
  // point: the PRBS check passes at any latency, and a drift can carry the eye of the UI
  // before past a probe between rounds. A pin that fails on one side moves two codes
  // toward the other. The byte is probed again at once when a pin moved the same way in
  // two rounds running, and otherwise after half the usual slots of other work. A slow
  // drift moves some pin in most rounds, and re-probing at once after every move left
  // the refresh too few slots to reach the solves within a temperature ramp. A pin that
  // fails on both sides is re-centred by edge bisection and owes a 2-D rescan, unless
  // it moved in the round before, when the eye has left both probes behind and it moves
  // on. A centre that would pass a range end stays there, raises fail and is held.
  // Re-centres, rescans and refreshes each serve one pin and keep it until they end.
  // Between rounds the refresh goes on a value at a time, and rescan points take the
  // slots while a solve holds the kept values. A requested rescan runs ahead of the
  // refresh until every pin has been rescanned. Each step's time-out counts words of
  // granted slots.
  logic [3:0]  state;
  logic        issued;
  logic        moved;                                 // the last round moved a pin
  logic        chasing;                               // and moved it the same way as the round before
  logic [1:0]  probe_step;                            // low UI, low PRBS, high UI, high PRBS
  logic [8:0]  owed, held, recentring, went_up, went_down;
  logic [8:0]  recentre_pin, refresh_pin;             // one-hot
  logic        requested;                             // a scan_req rescan is not finished
  logic [3:0]  grants;
  logic [14:0] timer;
  logic        timeout, solve_idle;
  logic        line_failed;
  logic [7:0]  line_code;
  logic [3:0]  line_pin;
  logic [8:0]  side_failed, up, down, both, ends;

  assign following = tracked & ~held;

  always_ff @(posedge clk)
    if (!rst_n || state == CHOOSE || state == IDLE) timer <= '0;
    else if (idle_left != 7'd0 && timer != 15'h7fff) timer <= timer + 15'd1;

  always_comb
    case (state)
      PROBE, REFRESH, RESCAN: timeout = timer[12];
      RECENTRE: timeout = timer[14];
      default: timeout = 1'b0;
    endcase

  assign abort = (active && timeout) || (!enable && state != IDLE);

  always_ff @(posedge clk)
    if (!rst_n) grants <= '0;
    else if (state == PROBE) grants <= '0;
    else if (idle_grant && grants != 4'hf) grants <= grants + 4'd1;

  // outcome of a side, at its UI point
  assign side_failed = following & ~(pass_e & pass_o & (majority ^ latency_odd) & ~(majority_o ^ latency_odd));
  assign up = (low_failed & ~high_failed) | (low_failed & high_failed & went_up);
  assign down = (high_failed & ~low_failed) | (low_failed & high_failed & went_down);
  assign both = low_failed & high_failed & ~went_up & ~went_down;
  assign ends = (up & at_top) | (down & at_bottom);
  assign nudge_up = state == MOVE ? up & ~at_top : 9'd0;
  assign nudge_down = state == MOVE ? down & ~at_bottom : 9'd0;

  always_ff @(posedge clk)
    if (!rst_n) begin
      state <= IDLE;
      issued <= 1'b0;
      probe_step <= '0;
      moved <= 1'b0;
      chasing <= 1'b0;
      held <= '0;
      recentring <= '0;
      recentre_pin <= '0;
      refresh_pin <= 9'd1;
      went_up <= '0;
      went_down <= '0;
      low_failed <= '0;
      high_failed <= '0;
      line_failed <= 1'b0;
      line_code <= '0;
      line_pin <= '0;
    end else begin
      line_failed <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        issued <= 1'b0;
        probe_step <= '0;
        moved <= 1'b0;
        chasing <= 1'b0;
        if (tracked == 9'd0) held <= '0;
      end else if (timeout) begin
        line_failed <= 1'b1;
        line_code <= {state, TIMED_OUT};
        line_pin <= lowest(following);
        issued <= 1'b0;
        probe_step <= '0;
        state <= CHOOSE;
      end else
        case (state)
          IDLE: state <= CHOOSE;

          PROBE:
            if (following == 9'd0) state <= CHOOSE;
            else begin
              if (!issued) issued <= 1'b1;
              if (point_done) begin
                issued <= 1'b0;
                probe_step <= probe_step + 2'd1;
                if (probe_step == 2'd1) low_failed <= side_failed;
                if (probe_step == 2'd3) begin
                  high_failed <= side_failed;
                  state <= MOVE;
                end
              end
            end

          MOVE: begin
            if (ends != 9'd0) begin
              line_failed <= 1'b1;
              line_code <= {RECENTRE, LIMIT};
              line_pin <= lowest(ends);
              held <= held | ends;
            end
            recentring <= both;
            recentre_pin <= lowest_one(both);
            went_up <= up;
            went_down <= down;
            moved <= both == 9'd0 && (up | down) != 9'd0;
            chasing <= both == 9'd0 && ((up & went_up) | (down & went_down)) != 9'd0;
            state <= both != 9'd0 ? RECENTRE : CHOOSE;
          end

          // A held rescan is given up first: the re-centre needs the scan unit.
          RECENTRE:
            if (scan_held) state <= CANCEL;
            else if (!issued) begin
              if (scan_ready) issued <= 1'b1;
            end else if (scan_done) begin
              issued <= 1'b0;
              if ((scan_failed | scan_clipped) != 9'd0) begin
                line_failed <= 1'b1;
                line_code <= {RECENTRE, scan_failed != 9'd0 ? scan_reason : LIMIT};
                line_pin <= lowest(scan_failed != 9'd0 ? scan_failed : scan_clipped);
              end
              held <= held | scan_clipped;
              recentring <= recentring & ~recentre_pin;
              recentre_pin <= lowest_one(recentring & ~recentre_pin);
              if ((recentring & ~recentre_pin) == 9'd0) state <= PROBE;
            end

          CANCEL:
            if (scan_ready) state <= RECENTRE;

          CHOOSE:
            if ((chasing || grants >= (moved ? REPROBE_GRANTS : PROBE_GRANTS)) && following != 9'd0) state <= PROBE;
            else if (requested && (owed != 9'd0 || scan_held)) state <= RESCAN;
            else if (solve_idle) state <= REFRESH;
            else if (owed != 9'd0 || scan_held) state <= RESCAN;
            else if (following != 9'd0) state <= PROBE;

          // One value of the refresh; its last value hands the pins to the solves.
          REFRESH:
            if (!issued) begin
              if (!measure_busy || measure_holding) issued <= 1'b1;
              if (!measure_busy) refresh_pin <= measure_pins;
            end else if (measure_done || measure_holding) begin
              issued <= 1'b0;
              if (measure_done) refresh_pin <= after(following, refresh_pin);
              if (measure_done && measure_failed != 9'd0) begin
                line_failed <= 1'b1;
                line_code <= measure_code;
                line_pin <= measure_pin;
              end
              state <= CHOOSE;
            end

          // One point of the rescan, held between points.
          RESCAN:
            if (!issued) begin
              if (scan_ready || scan_held) issued <= 1'b1;
            end else if (scan_done || scan_held) begin
              issued <= 1'b0;
              if (scan_done && (scan_failed | scan_clipped) != 9'd0) begin
                line_failed <= 1'b1;
                line_code <= {RESCAN, scan_failed != 9'd0 ? scan_reason : LIMIT};
                line_pin <= lowest(scan_failed != 9'd0 ? scan_failed : scan_clipped);
              end
              if (scan_done) held <= held | scan_clipped;
              state <= CHOOSE;
            end

          default: state <= CHOOSE;
        endcase
    end

  // RESCANS OWED
  // To every pin on request, to a pin that was re-centred or whose table changed. A
  // rescan's pins are clear when it completes, except those owed again while it ran: a
  // request that lands between a pin's last point and the end of the scan is kept.
  // Rescans take the pins in turn from the last one taken, because a pin whose table
  // changes owes one again soon and would otherwise keep the unit.
  logic [8:0] scan_pins_taken, owed_again, more, next_rescan;
  assign next_rescan = after(owed & following, scan_pins_taken);
  always_ff @(posedge clk)
    if (!rst_n) begin
      scan_pins_taken <= '0;
      owed_again <= '0;
    end else if (scan_start && state == RESCAN) begin
      scan_pins_taken <= next_rescan;
      owed_again <= '0;
    end else owed_again <= owed_again | more;

  always_ff @(posedge clk)
    if (!rst_n || !enable) requested <= 1'b0;
    else if (scan_request) requested <= 1'b1;
    else if (owed == 9'd0 && !scan_held) requested <= 1'b0;

  always_comb begin
    more = scan_request ? tracked : 9'd0;
    if (state == RECENTRE && scan_done) more = more | recentre_pin;
    if (write_table) more = more | 9'd1 << solve_pin;
  end

  always_ff @(posedge clk)
    if (!rst_n) owed <= '0;
    else begin
      logic [8:0] cleared;
      cleared = state == RESCAN && scan_done ? scan_pins_taken & ~owed_again : 9'd0;
      owed <= (owed & ~cleared & following) | more;
    end

  logic first_cycle;
  assign first_cycle = !issued;

  assign probe_engage = state == PROBE && following != 9'd0;
  assign probe_start = probe_engage && !issued;
  assign probe_high = probe_step[1];
  assign probe_ui = !probe_step[0];

  assign scan_start = (state == RECENTRE && first_cycle && scan_ready && !scan_held)
                      || (state == RESCAN && first_cycle && scan_ready && !scan_held);
  assign scan_mode = state == RECENTRE ? LINE_MODE : FULL_MODE;
  assign scan_pins = state == RECENTRE ? recentre_pin : next_rescan;
  assign scan_pause = state == RESCAN;
  assign scan_resume = state == RESCAN && first_cycle && scan_held;
  assign scan_cancel = state == CANCEL && scan_held;

  assign measure_start = state == REFRESH && first_cycle && !measure_busy;
  assign measure_pins = (refresh_pin & following) != 9'd0 ? refresh_pin : lowest_one(following);
  assign measure_resume = state == REFRESH && first_cycle && measure_holding;

  assign active = state != IDLE;
  assign step = state;

  // SOLVES
  // After its refresh a pin that measured clean is loaded and re-solved from its table;
  // a changed table is written at once and owes a rescan.
  localparam logic [1:0] S_IDLE = 2'd0, S_LOAD = 2'd1, S_SOLVE = 2'd2;
  localparam logic [17:0] SOLVE_LIMIT = 18'd196608;    // twice the warm re-solve budget
  logic [1:0]  solve_state;
  logic [17:0] solve_timer;
  logic        solve_failed, solve_issued;

  assign solve_idle = solve_state == S_IDLE;

  always_ff @(posedge clk)
    if (!rst_n) begin
      solve_state <= S_IDLE;
      solve_pin <= '0;
      solve_timer <= '0;
      solve_failed <= 1'b0;
      solve_issued <= 1'b0;
    end else begin
      solve_failed <= 1'b0;
      case (solve_state)
        S_IDLE:
          if (enable && state == REFRESH && measure_done && (refresh_pin & following & ~measure_failed) != 9'd0) begin
            solve_pin <= lowest(refresh_pin);
            solve_state <= S_LOAD;
            solve_issued <= 1'b0;
          end

        S_LOAD: begin
          solve_issued <= 1'b1;
          if (loaded) begin
            solve_state <= S_SOLVE;
            solve_issued <= 1'b0;
            solve_timer <= '0;
          end
        end

        default: begin
          solve_issued <= 1'b1;
          if (solve_timer != SOLVE_LIMIT) solve_timer <= solve_timer + 18'd1;
          if (solve_done || solve_timer == SOLVE_LIMIT) begin
            solve_failed <= !solve_done;
            solve_issued <= 1'b0;
            solve_state <= S_IDLE;
          end
        end
      endcase
    end

  assign load_start = solve_state == S_LOAD && !solve_issued;
  assign solve_start = solve_state == S_SOLVE && !solve_issued;
  assign write_table = solve_state == S_SOLVE && solve_done && new_table != pin_table;

  always_ff @(posedge clk)
    if (!rst_n) begin
      failed <= 1'b0;
      fail_code <= '0;
      fail_pin <= '0;
    end else begin
      failed <= line_failed || solve_failed;
      fail_code <= solve_failed ? {RESOLVE, TIMED_OUT} : line_code;
      fail_pin <= solve_failed ? solve_pin : line_pin;
    end

endmodule
