// Power-up training of the nine pins in turn, each step with its own time-out and fail code.
module seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train,                          // pulse: start power-up
  input  logic [3:0]  quarter_ui,                     // nominal delay codes per quarter UI

  output logic        active,
  output logic        trained,
  output logic [3:0]  step,
  output logic [3:0]  pin,
  output logic [4:0]  quarter,                        // measured codes per quarter UI
  output logic        abort,

  // TIME-OUT
  input  logic [19:12] timer,
  output logic        timer_clear,

  // SCAN UNIT
  output logic        scan_start,
  output logic [2:0]  scan_mode,
  output logic [6:0]  scan_reach,
  output logic        scan_reach_width,
  output logic        align_here,                     // align from the pin's data code
  input  logic        scan_done,
  input  logic        scan_failed,
  input  logic [3:0]  scan_reason,
  input  logic [6:0]  low_edge,
  input  logic [6:0]  high_edge,
  input  logic        low_clipped,
  input  logic        high_clipped,
  input  logic        scan_moved,

  // CURSORS AND SOLVER
  output logic        measure_start,
  input  logic        measure_done,
  input  logic        measure_failed,
  input  logic [7:0]  measure_code,
  input  logic        on_cursors,
  output logic        load_start,
  input  logic        loaded,
  output logic        solve_start,
  input  logic        solve_done,

  // PIN BANK
  output logic        init_pins,                      // every pin to its start codes
  output logic        write_table,
  output logic        set_delay,
  output logic        set_vref,                       // both slicers to the rails' midpoint
  output logic [6:0]  delay_value,

  // FAILURE
  output logic        failed,                         // pulse with the code of the pin
  output logic [7:0]  fail_code);

  localparam logic [2:0] ALIGN_MODE = 3'd0, UI_MODE = 3'd1, LINE_MODE = 3'd2, FULL_MODE = 3'd3;
  localparam logic [3:0] IDLE = 4'd0, ALIGN = 4'd1, UI = 4'd2, COARSE = 4'd3, MEASURE = 4'd4, LOAD = 4'd5,
                         SOLVE = 4'd6, SCAN = 4'd7, RELATCH = 4'd8, UI_FIX = 4'd9, PIN_END = 4'd10,
                         PIN_START = 4'd11, INIT = 4'd12, DONE = 4'd13, PIN_NEXT = 4'd14;
  localparam logic [3:0] TIMED_OUT = 4'hf, CLIPPED = 4'h3, NARROW = 4'h4;

  logic [3:0] state;
  logic       issued;
  logic       round;
  logic [1:0] moves;

  // TIME-OUTS
  // Limits in cycles are powers of two, about four times the longest step seen in the
  // testbench; the solve's is twice its budget of 250,000 cycles.
  logic timeout;
  logic [2:0] unused_timer;
  assign unused_timer = {timer[18], timer[17], timer[15]};
  always_comb
    case (state)
      ALIGN, RELATCH: timeout = timer[12];
      UI, COARSE: timeout = timer[13];
      MEASURE: timeout = timer[14];
      SCAN: timeout = timer[16];
      SOLVE: timeout = timer[19];
      default: timeout = 1'b0;
    endcase

  // UI OF THE 1010 PATTERN
  // The span between the crossings around the aligned code gives the codes per UI. A
  // crossing at a code range end moves the search a quarter UI into the next UI; the
  // centre moves by a whole UI when that brings it nearer code 64. The latency is then
  // taken again at the centre, where the sampled UI is clean.
  // The platform maps adders to ripple chains of full-adder cells, so the UI's figures
  // take one add a cycle, and UI_FIX waits for them.
  logic [6:0] span, codes_per_ui, half_ui, centre, centre_down, centre_up, delay_clipped;
  logic       go_down, go_up, low_near_end, high_near_end, narrow;
  logic [2:0] fix_wait;

  always_ff @(posedge clk) begin
    span <= high_edge - low_edge;
    codes_per_ui <= span + 7'd1;
    half_ui <= {1'b0, codes_per_ui[6:1]};
    centre <= low_edge + {1'b0, codes_per_ui[6:1]};
    narrow <= codes_per_ui < 7'd8 || codes_per_ui > 7'd100;
    go_down <= centre > {1'b1, half_ui[5:0]};
    go_up <= {1'b0, centre} + {1'b0, half_ui} < 8'd64;
    centre_down <= centre - codes_per_ui;
    centre_up <= centre + codes_per_ui;
    delay_clipped <= high_clipped ? low_edge - {2'd0, quarter} : high_edge + {2'd0, quarter};
    low_near_end <= low_edge <= {2'd0, quarter};
    high_near_end <= high_edge >= 7'd127 - {2'd0, quarter};
  end

  // COMMANDS
  assign scan_start = !issued && (state == ALIGN || state == UI || state == RELATCH || state == COARSE
                                  || state == SCAN);
  assign measure_start = !issued && state == MEASURE;
  assign load_start = !issued && state == LOAD;
  assign solve_start = !issued && state == SOLVE;
  assign align_here = state == RELATCH;
  always_comb begin
    scan_mode = ALIGN_MODE;
    scan_reach = {2'd0, quarter};
    scan_reach_width = 1'b0;
    case (state)
      UI: scan_mode = UI_MODE;
      COARSE: begin
        scan_mode = LINE_MODE;
        scan_reach = {1'b0, quarter, 1'b0};
      end
      SCAN: begin
        scan_mode = FULL_MODE;
        scan_reach = 7'd2;
        scan_reach_width = 1'b1;
      end
      default: ;
    endcase
  end

  // SEQUENCE
  logic       finished_step, step_failed;
  logic [7:0] step_code;

  always_comb begin
    finished_step = 1'b0;
    step_failed = timeout;
    step_code = timeout && state == MEASURE && on_cursors ? 8'h5f : {state, TIMED_OUT};
    if (!timeout)
      case (state)
        ALIGN, UI, RELATCH, COARSE, SCAN: begin
          finished_step = scan_done;
          step_failed = scan_done && scan_failed;
          step_code = {state, scan_reason};
        end
        MEASURE: begin
          finished_step = measure_done;
          step_failed = measure_done && measure_failed;
          step_code = measure_code;
        end
        LOAD: finished_step = loaded;
        SOLVE: finished_step = solve_done;
        default: ;
      endcase
  end

  assign abort = active && timeout;

  always_ff @(posedge clk)
    if (!rst_n) begin
      state <= IDLE;
      issued <= 1'b0;
      round <= 1'b0;
      moves <= '0;
      pin <= '0;
      quarter <= 5'd9;
      fix_wait <= '0;
      trained <= 1'b0;
      failed <= 1'b0;
      fail_code <= '0;
    end else begin
      failed <= 1'b0;
      if (scan_start || measure_start || load_start || solve_start) issued <= 1'b1;
      if (finished_step) issued <= 1'b0;

      if (train) begin
        state <= INIT;
        trained <= 1'b0;
        issued <= 1'b0;
      end else if (step_failed) begin
        failed <= 1'b1;
        fail_code <= step_code;
        state <= PIN_END;
        issued <= 1'b0;
      end else
        case (state)
          INIT: begin
            pin <= '0;
            state <= PIN_START;
          end

          PIN_START: begin
            round <= 1'b0;
            moves <= '0;
            quarter <= {1'b0, quarter_ui};
            state <= ALIGN;
          end

          ALIGN: if (finished_step) state <= UI;

          UI: if (finished_step) begin
            state <= UI_FIX;
            fix_wait <= 3'd5;
          end

          UI_FIX:
            if (fix_wait != 3'd0) fix_wait <= fix_wait - 3'd1;
            else if (low_clipped || high_clipped) begin
              moves <= moves + 2'd1;
              if ((low_clipped && high_clipped) || moves == 2'd2
                  || (high_clipped && low_near_end) || (low_clipped && high_near_end)) begin
                failed <= 1'b1;
                fail_code <= {UI, CLIPPED};
                state <= PIN_END;
              end else state <= UI;
            end else if (narrow) begin
              failed <= 1'b1;
              fail_code <= {UI, NARROW};
              state <= PIN_END;
            end else begin
              quarter <= codes_per_ui[6:2];
              state <= RELATCH;
            end

          RELATCH: if (finished_step) state <= COARSE;

          COARSE: if (finished_step) state <= MEASURE;

          MEASURE: if (finished_step) state <= LOAD;

          LOAD: if (finished_step) state <= SOLVE;

          SOLVE: if (finished_step) state <= SCAN;

          SCAN:
            if (finished_step) begin
              if (scan_moved && !round) begin
                round <= 1'b1;
                state <= MEASURE;
              end else state <= PIN_END;
            end

          PIN_END: state <= PIN_NEXT;

          PIN_NEXT:
            if (pin == 4'd8) begin
              state <= DONE;
              trained <= 1'b1;
            end else begin
              pin <= pin + 4'd1;
              state <= PIN_START;
            end

          default: state <= IDLE;
        endcase
    end

  always_ff @(posedge clk)
    if (!rst_n) active <= 1'b0;
    else active <= train || (active && !(state == PIN_NEXT && pin == 4'd8));
  assign step = active ? state : 4'd0;

  // PIN BANK WRITES
  always_ff @(posedge clk)
    if (!rst_n) delay_value <= '0;
    else if (low_clipped != high_clipped) delay_value <= delay_clipped;
    else delay_value <= go_down ? centre_down : go_up ? centre_up : centre;

  assign set_delay = state == UI_FIX && fix_wait == 3'd0 && (low_clipped != high_clipped || !low_clipped);

  assign set_vref = state == LOAD && loaded;
  assign timer_clear = state == PIN_START || state == UI_FIX || finished_step;
  assign init_pins = state == INIT;
  assign write_table = state == SOLVE && solve_done;

endmodule
