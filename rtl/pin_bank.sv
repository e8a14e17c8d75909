// Codes, tables and training results of the nine pins, and the live codes that follow each pin's data or test codes.
module pin_bank (
  input  logic         clk,
  input  logic         rst_n,

  // WHOLE BYTE
  input  logic         init,                           // start codes and the two-level table on every pin
  input  logic [6:0]   start_delay,
  input  logic [8:0]   applying,                       // from the next edge live codes follow the test codes
  input  logic         show,                           // the data codes may reach the live codes
  input  logic [1:0]   live_mode,                      // test codes from the next edge: trial, search, low or high probe
  input  logic [5:0]   phase_offset,                   // search: delay code less data code, signed
  input  logic [8:0]   nudge_up,                       // data delay two codes up, held at the range end
  input  logic [8:0]   nudge_down,
  output logic [8:0]   at_top,                         // data delay at 127
  output logic [8:0]   at_bottom,                      // data delay at 0

  // REGISTER PORT, fields 0..4 of a pin
  input  logic         host_write,
  input  logic [3:0]   host_pin,
  input  logic [2:0]   host_field,
  input  logic [14:0]  host_data,

  // RESULTS, one pin a cycle
  input  logic [3:0]   write_pin,
  input  logic         write_delay,                    // data delay
  input  logic         write_vref,                     // data VREFs of both slicers
  input  logic         write_width,
  input  logic         write_latency,
  input  logic [6:0]   delay_in,
  input  logic [6:0]   vref_e_in,
  input  logic [6:0]   vref_o_in,
  input  logic [6:0]   width_in,
  input  logic [3:0]   latency_in,
  input  logic         write_table,
  input  logic [3:0]   table_pin,
  input  logic [23:0]  table_in,

  // TRIALS of the unit's pin
  input  logic         write_trial,
  input  logic [3:0]   trial_pin,
  input  logic [6:0]   trial_delay_in,
  input  logic [6:0]   trial_vref_e_in,
  input  logic [6:0]   trial_vref_o_in,
  input  logic [8:0]   search_write,
  input  logic [6:0]   search_vref_e,

  // PINS
  output logic [62:0]  delay,                          // live codes
  output logic [62:0]  vref_e,
  output logic [62:0]  vref_o,
  output logic [215:0] tables,
  output logic [35:0]  latencies,
  output logic [6:0]   trial_vref_e,                   // of the unit's pin
  output logic [62:0]  data_vref_e,
  output logic         vref_moved,                     // a live VREF moved at the last edge
  output logic [2:0]   vref_move,                      // bit length of the largest such move, a cycle later

  // READ PORTS
  input  logic [3:0]   read_pin,
  output logic [55:0]  record,                         // {width, latency, table, vref_o, vref_e, delay}, data codes
  input  logic [3:0]   unit_pin,
  output logic [26:0]  unit_record);                   // {half width, vref_o, vref_e, delay}, data codes

  localparam int PINS = 9;
  localparam logic [23:0] TWO_LEVEL = {12'o7777, 12'o0000};
  localparam logic [1:0] TRIAL = 2'd0, SEARCH = 2'd1, PROBE_LOW = 2'd2, PROBE_HIGH = 2'd3;

  logic [62:0] data_delay, data_vref_o, width;
  logic [6:0]  trial_delay, trial_vref, trial_vref_o;
  logic [3:0]  trial_owner;

  // DATA CODES AND RESULTS
  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++) begin
      logic pin_hit, host_hit;
      pin_hit = write_pin == 4'(p);
      host_hit = host_write && host_pin == 4'(p);
      if (!rst_n || init) begin
        data_delay[7 * p +: 7] <= rst_n ? start_delay : 7'd64;
        data_vref_e[7 * p +: 7] <= 7'd64;
        data_vref_o[7 * p +: 7] <= 7'd64;
        width[7 * p +: 7] <= '0;
        latencies[4 * p +: 4] <= '0;
        tables[24 * p +: 24] <= TWO_LEVEL;
      end else begin
        if (pin_hit && write_delay) data_delay[7 * p +: 7] <= delay_in;
        else if (host_hit && host_field == 3'd0) data_delay[7 * p +: 7] <= host_data[6:0];
        else if (nudge_up[p]) data_delay[7 * p +: 7] <= at_top[p] || data_delay[7 * p + 1 +: 6] == 6'h3f ? 7'd127
                                                         : data_delay[7 * p +: 7] + 7'd2;
        else if (nudge_down[p]) data_delay[7 * p +: 7] <= data_delay[7 * p + 1 +: 6] == 6'd0 ? 7'd0
                                                           : data_delay[7 * p +: 7] - 7'd2;
        if (pin_hit && write_vref) data_vref_e[7 * p +: 7] <= vref_e_in;
        else if (host_hit && host_field == 3'd1) data_vref_e[7 * p +: 7] <= host_data[6:0];
        if (pin_hit && write_vref) data_vref_o[7 * p +: 7] <= vref_o_in;
        else if (host_hit && host_field == 3'd2) data_vref_o[7 * p +: 7] <= host_data[6:0];
        if (pin_hit && write_width) width[7 * p +: 7] <= width_in;
        if (pin_hit && write_latency) latencies[4 * p +: 4] <= latency_in;
        if (write_table && table_pin == 4'(p)) tables[24 * p +: 24] <= table_in;
        else if (host_hit && host_field == 3'd3) tables[24 * p +: 15] <= host_data;
        else if (host_hit && host_field == 3'd4) tables[24 * p + 15 +: 9] <= host_data[8:0];
      end
    end

  // TRIAL CODES
  // One unit at a time applies trials, and to one pin, so one set serves the byte. They
  // matter only while applied, so they carry no reset.
  function automatic logic [3:0] index_of(input logic [8:0] one_hot);
    logic [3:0] n;
    n = '0;
    for (int p = 8; p >= 0; p--) if (one_hot[p]) n = 4'(p);
    return n;
  endfunction

  always_ff @(posedge clk) begin
    if (write_trial) begin
      trial_delay <= trial_delay_in;
      trial_vref_o <= trial_vref_o_in;
      trial_owner <= trial_pin;
    end
    if (write_trial) trial_vref <= trial_vref_e_in;
    else if (search_write != 9'd0) begin
      trial_vref <= search_vref_e;
      trial_owner <= index_of(search_write);
    end
  end

  assign trial_vref_e = trial_vref;

  // SHOWN DATA CODES
  // A pin off test shows its data codes, but a new data code reaches the live codes only
  // when show is high. In tracking that is early in a granted slot, so a centre found
  // after a slot ends never moves a VREF under user data.
  logic [62:0] shown_delay, shown_vref_e, shown_vref_o;

  always_ff @(posedge clk)
    if (!rst_n) begin
      shown_delay <= {PINS{7'd64}};
      shown_vref_e <= {PINS{7'd64}};
      shown_vref_o <= {PINS{7'd64}};
    end else if (show) begin
      shown_delay <= data_delay;
      shown_vref_e <= data_vref_e;
      shown_vref_o <= data_vref_o;
    end

  // LIVE CODES
  // An applied pin follows its trial codes; in a search its data delay moved to the phase
  // with its trial VREF E; in a probe its data delay moved half its width less two codes
  // to one side. A delay code moves by at most 64 between words, so a longer move takes
  // two words: flipping bit 6 is exactly the step of 64 toward the target then.
  // Each pin registers its own selects, because one mode flop fanned out to every live
  // code bit took a third of the cycle in buffers.
  logic [8:0] follow_e, follow_o;                      // VREF E, VREF O at the trial code
  logic [3:0] delay_select [PINS];                     // one-hot: trial, search, low, high probe

  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++)
      if (!rst_n) begin
        follow_e[p] <= 1'b0;
        follow_o[p] <= 1'b0;
        delay_select[p] <= '0;
      end else begin
        follow_e[p] <= applying[p] && !live_mode[1];
        follow_o[p] <= applying[p] && live_mode == TRIAL;
        // one-hot with applying, so that synthesis merges no pin's selects with another's
        delay_select[p] <= {4{applying[p]}} & (4'd1 << live_mode);
      end

  // Each pin's search and probe targets are registered ahead of use, which keeps the
  // offset adders out of the path from the live mode to the live codes. A target is a
  // cycle behind a change of its data code, width or phase, none of which comes while a
  // point counts decisions.
  logic [62:0] low_target, high_target;
  logic [6:0]  search_target, owner_delay;

  always_comb begin
    owner_delay = '0;
    for (int p = 0; p < PINS; p++) owner_delay = owner_delay | ({7{trial_owner == 4'(p)}} & data_delay[7 * p +: 7]);
  end

  always_ff @(posedge clk) begin
    logic [8:0] search_sum;
    search_sum = {2'b00, owner_delay} + {{3{phase_offset[5]}}, phase_offset};
    search_target <= search_sum[8] ? 7'd0 : search_sum[7] ? 7'd127 : search_sum[6:0];
  end

  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++) begin
      logic [5:0] half;
      logic [7:0] low_sum, high_sum;
      half = width[7 * p + 1 +: 6];
      half = half > 6'd2 ? half - 6'd2 : 6'd0;
      low_sum = {1'b0, data_delay[7 * p +: 7]} - {2'b00, half};
      high_sum = {1'b0, data_delay[7 * p +: 7]} + {2'b00, half};
      low_target[7 * p +: 7] <= low_sum[7] ? 7'd0 : low_sum[6:0];
      high_target[7 * p +: 7] <= high_sum[7] ? 7'd127 : high_sum[6:0];
    end

  // VREF MOVES
  // Every change of a live VREF, whatever unit or data write made it, is measured here, so
  // that the engine waits out the DAC's settling of the move. A unit that hands the pins
  // to another returns their VREFs to the data codes without a trial write or a start.
  // One subtractor a slicer: a fall of |d| codes is bounded by the bit length of ~d plus
  // one, which overstates it by a bit unless |d| is a power of two.
  logic [62:0] next_vref_e, next_vref_o;
  logic [6:0]  rise_or, fall_or;
  logic        any_fall;

  always_comb begin
    rise_or = '0;
    fall_or = '0;
    any_fall = 1'b0;
    for (int p = 0; p < PINS; p++) begin
      logic [6:0] e, o;
      logic [7:0] de, d_o;
      e = follow_e[p] ? trial_vref : shown_vref_e[7 * p +: 7];
      o = follow_o[p] ? trial_vref_o : shown_vref_o[7 * p +: 7];
      next_vref_e[7 * p +: 7] = e;
      next_vref_o[7 * p +: 7] = o;
      de = {1'b0, e} - {1'b0, vref_e[7 * p +: 7]};
      d_o = {1'b0, o} - {1'b0, vref_o[7 * p +: 7]};
      rise_or = rise_or | (de[7] ? 7'd0 : de[6:0]) | (d_o[7] ? 7'd0 : d_o[6:0]);
      fall_or = fall_or | (de[7] ? ~de[6:0] : 7'd0) | (d_o[7] ? ~d_o[6:0] : 7'd0);
      any_fall = any_fall | de[7] | d_o[7];
    end
  end

  always_ff @(posedge clk)
    for (int p = 0; p < PINS; p++) begin
      logic [6:0] target, now, base;
      logic [7:0] gap;
      logic       far;
      base = shown_delay[7 * p +: 7];
      target = base;
      if (delay_select[p][TRIAL]) target = trial_delay;
      if (delay_select[p][SEARCH]) target = search_target;
      if (delay_select[p][PROBE_LOW]) target = low_target[7 * p +: 7];
      if (delay_select[p][PROBE_HIGH]) target = high_target[7 * p +: 7];
      now = delay[7 * p +: 7];
      gap = {1'b0, target} - {1'b0, now};
      far = gap[7] ? !gap[6] : gap[6] && gap[5:0] != 6'd0;
      if (!rst_n) begin
        delay[7 * p +: 7] <= 7'd64;
        vref_e[7 * p +: 7] <= 7'd64;
        vref_o[7 * p +: 7] <= 7'd64;
      end else begin
        delay[7 * p +: 7] <= far ? now ^ 7'd64 : target;
        vref_e[7 * p +: 7] <= next_vref_e[7 * p +: 7];
        vref_o[7 * p +: 7] <= next_vref_o[7 * p +: 7];
      end
    end

  // The OR of the moves is registered at the edge that makes them, and their bit length
  // a cycle later.
  logic [6:0] rise_q, fall_q;
  logic       fall_any_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      rise_q <= '0;
      fall_q <= '0;
      fall_any_q <= 1'b0;
    end else begin
      rise_q <= rise_or;
      fall_q <= fall_or;
      fall_any_q <= any_fall;
    end

  assign vref_moved = rise_q != 7'd0 || fall_any_q;

  always_ff @(posedge clk)
    if (!rst_n) vref_move <= '0;
    else begin
      logic [2:0] rise_bits, fall_bits;
      rise_bits = '0;
      fall_bits = fall_any_q ? 3'd1 : 3'd0;
      for (int k = 0; k < 7; k++) begin
        if (rise_q[k]) rise_bits = 3'(k + 1);
        if (fall_q[k]) fall_bits = k == 6 ? 3'd7 : 3'(k + 2);
      end
      vref_move <= rise_bits > fall_bits ? rise_bits : fall_bits;
    end

  always_comb
    for (int p = 0; p < PINS; p++) begin
      at_top[p] = data_delay[7 * p +: 7] == 7'd127;
      at_bottom[p] = data_delay[7 * p +: 7] == 7'd0;
    end

  // READ PORTS
  // AND-OR of the pins rather than a chain of comparisons
  always_comb begin
    record = '0;
    unit_record = '0;
    for (int p = 0; p < PINS; p++) begin
      record = record | ({56{read_pin == 4'(p)}}
                         & {width[7 * p +: 7], latencies[4 * p +: 4], tables[24 * p +: 24], data_vref_o[7 * p +: 7],
                            data_vref_e[7 * p +: 7], data_delay[7 * p +: 7]});
      unit_record = unit_record | ({27{unit_pin == 4'(p)}}
                                   & {width[7 * p + 1 +: 6], data_vref_o[7 * p +: 7], data_vref_e[7 * p +: 7],
                                      data_delay[7 * p +: 7]});
    end
  end

endmodule
