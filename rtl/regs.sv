// Register port: control, status, byte settings, counters and per-pin read-back.
module regs #(
  parameter int RETURN_WORDS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // SETTINGS
  output logic        train,                          // pulse
  output logic        scan_request,                   // pulse
  output logic        track_enable,
  output logic        prbs_mode,
  output logic        dbi_enable,
  output logic [6:0]  start_delay,
  output logic [3:0]  quarter_ui,
  output logic [7:0]  floor_num,
  output logic [7:0]  interval,
  output logic [5:0]  settle,

  // STATUS
  input  logic        trained,
  input  logic        fail,
  input  logic        starved,
  input  logic        busy,
  input  logic [3:0]  step,
  input  logic        warning,
  input  logic [7:0]  fail_code,
  input  logic [3:0]  fail_pin,
  input  logic [8:0]  failed_pins,
  input  logic [4:0]  quarter,

  // COUNTERS
  input  logic        solver_busy,
  input  logic        solver_done,
  input  logic        tracking,
  input  logic        swap,
  input  logic [8:0]  prbs_error,                     // a PRBS error in this word, per pin

  // PINS
  output logic [3:0]  read_pin,
  input  logic [55:0] record,                         // {width, latency, table, vref_o, vref_e, delay}
  output logic        pin_write,
  output logic [2:0]  pin_field);

  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, FAIL = 8'h02, START_DELAY = 8'h03,
                         QUARTER_UI = 8'h04, FLOOR_NUM = 8'h05, SOLVE_PU = 8'h06, SOLVE_TR = 8'h07,
                         INTERVAL = 8'h08, SWAPS = 8'h09, SETTLE = 8'h0a, FAIL_PINS = 8'h0b,
                         QUARTER = 8'h0c;
  localparam int PINS = 9;

  logic write_global;
  assign write_global = reg_we && reg_addr[7:6] == 2'b00;

  // SETTINGS
  always_ff @(posedge clk)
    if (!rst_n) begin
      train <= 1'b0;
      scan_request <= 1'b0;
      track_enable <= 1'b0;
      prbs_mode <= 1'b0;
      dbi_enable <= 1'b0;
      start_delay <= 7'd64;
      quarter_ui <= 4'd9;
      floor_num <= 8'd38;
      interval <= 8'd16;
      settle <= 6'd16;
    end else begin
      train <= write_global && reg_addr == CTRL && reg_wdata[0];
      scan_request <= write_global && reg_addr == CTRL && reg_wdata[4];
      if (write_global)
        case (reg_addr)
          CTRL: begin
            track_enable <= reg_wdata[1];
            prbs_mode <= reg_wdata[2];
            dbi_enable <= reg_wdata[3];
          end
          START_DELAY: start_delay <= reg_wdata[6:0];
          QUARTER_UI: quarter_ui <= reg_wdata[3:0];
          FLOOR_NUM: floor_num <= reg_wdata[7:0];
          INTERVAL: interval <= reg_wdata[7:0];
          SETTLE: settle <= reg_wdata[5:0];
          default: ;
        endcase
    end

  // SOLVE CYCLES AND SWAPS
  // Power-up solves add up until training ends; a tracking re-solve is one pin's.
  logic [23:0] solve_cycles;
  logic [15:0] solve_pu, solve_tr;
  logic [7:0]  swaps;
  logic        trained_before;

  always_ff @(posedge clk)
    if (!rst_n || train) begin
      solve_cycles <= '0;
      solve_pu <= '0;
      swaps <= '0;
      trained_before <= 1'b0;
      if (!rst_n) solve_tr <= '0;
    end else begin
      trained_before <= trained;
      if (trained && !trained_before) begin
        solve_pu <= solve_cycles[23:8];
        solve_cycles <= '0;
      end else if (tracking && solver_done) begin
        solve_tr <= solve_cycles[23:8];
        solve_cycles <= '0;
      end else begin
        if (solver_busy && solve_cycles != 24'hffffff) begin
          solve_cycles[11:0] <= solve_cycles[11:0] + 12'd1;
          if (solve_cycles[11:0] == 12'hfff) solve_cycles[23:12] <= solve_cycles[23:12] + 12'd1;
        end
      end
      if (swap && swaps != 8'hff) swaps <= swaps + 8'd1;
    end

  // PRBS ERROR WORDS
  // Words with an error, up to 15; a write to the register clears it.
  logic [3:0] errors [PINS];
  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++)
      if (!rst_n || (reg_we && reg_addr == 8'h40 + 8'(8 * p + 6))) errors[p] <= '0;
      else if (prbs_error[p] && errors[p] != 4'hf) errors[p] <= errors[p] + 4'd1;

  // PER-PIN ACCESS
  // Address 0x40 + 8 p + k; writes reach the bank for k = 0..4 only.
  logic [3:0] pin_of_address;
  logic [2:0] field;
  assign pin_of_address = reg_addr[7] ? 4'd8 : {1'b0, reg_addr[5:3]};
  assign field = reg_addr[2:0];
  assign read_pin = pin_of_address;
  assign pin_write = reg_we && reg_addr >= 8'h40 && reg_addr < 8'h88 && field < 3'd5;
  assign pin_field = field;

  // READ
  logic [3:0] latency_offset;
  logic [3:0] pin_errors;
  always_comb begin
    pin_errors = '0;
    for (int p = 0; p < PINS; p++) pin_errors = pin_errors | ({4{pin_of_address == 4'(p)}} & errors[p]);
  end
  // L is known modulo 16 and is reported in the window that starts 8 UI before the
  // decision return path.
  localparam logic [15:0] LATENCY_BASE = 16'(8 * RETURN_WORDS - 8);
  assign latency_offset = record[48:45] - LATENCY_BASE[3:0];

  logic [15:0] data;
  always_comb begin
    data = '0;
    if (reg_addr >= 8'h40 && reg_addr < 8'h88)
      case (field)
        3'd0: data = {9'd0, record[6:0]};
        3'd1: data = {9'd0, record[13:7]};
        3'd2: data = {9'd0, record[20:14]};
        3'd3: data = {1'b0, record[35:21]};
        3'd4: data = {7'd0, record[44:36]};
        3'd5: data = LATENCY_BASE + {12'd0, latency_offset};
        3'd6: data = {12'd0, pin_errors};
        default: data = {9'd0, record[55:49]};
      endcase
    else
      case (reg_addr)
        CTRL: data = {11'd0, 1'b0, dbi_enable, prbs_mode, track_enable, 1'b0};
        STATUS: data = {7'd0, warning, step, busy, starved, fail, trained};
        FAIL: data = {4'd0, fail_pin, fail_code};
        START_DELAY: data = {9'd0, start_delay};
        QUARTER_UI: data = {12'd0, quarter_ui};
        FLOOR_NUM: data = {8'd0, floor_num};
        SOLVE_PU: data = solve_pu;
        SOLVE_TR: data = solve_tr;
        INTERVAL: data = {8'd0, interval};
        SWAPS: data = {8'd0, swaps};
        SETTLE: data = {10'd0, settle};
        FAIL_PINS: data = {7'd0, failed_pins};
        QUARTER: data = {11'd0, quarter};
        default: ;
      endcase
  end

  always_ff @(posedge clk)
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= data;

endmodule
