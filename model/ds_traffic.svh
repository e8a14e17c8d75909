// User traffic: bursts of random words, granted idle slots and ungranted gaps; reference DBI.
class ds_traffic;
  localparam int BURST = 0, SLOT = 1, GAP = 2;

  ds_noise random;
  int  burst_min = 128, burst_max = 1023;
  int  slot_min = 64, slot_max = 256;
  int  gap_min = 1, gap_max = 63;
  int  grant_percent = 50;                      // idle periods that are granted slots
  bit  grants = 1, gaps = 1;
  int  kind = GAP;
  int  remaining = 0;
  bit  starting = 0;
  longint user_words = 0, slots = 0, gap_count = 0;

  function new(int seed);
    random = new(longint'(seed) * 7919 + 17, 1.0);
  endfunction

  function int between(int low, int high);
    return low + random.below(high - low + 1);
  endfunction

  function void next(output bit valid, output bit grant, output logic [63:0] data);
    if (remaining == 0) begin
      if (kind != BURST || !(grants || gaps)) begin
        kind = BURST;
        remaining = between(burst_min, burst_max);
      end else if (grants && (!gaps || random.below(100) < grant_percent)) begin
        kind = SLOT;
        remaining = between(slot_min, slot_max);
        slots++;
      end else begin
        kind = GAP;
        remaining = between(gap_min, gap_max);
        gap_count++;
      end
      starting = 1;
    end
    remaining--;
    valid = kind == BURST;
    grant = kind == SLOT && starting;
    starting = 0;
    data = valid ? {random.next()} : 64'h0;
    if (valid) user_words++;
  endfunction

  // Line bits of a word, UI u at [9u +: 9], pin 8 the DBI bit: a UI's byte is inverted
  // when more than four of its bits are 1.
  static function logic [71:0] line_bits(logic [63:0] data, bit dbi);
    logic [71:0] line;
    for (int ui = 0; ui < 8; ui++) begin
      logic [7:0] byte_bits = data[8 * ui +: 8];
      bit invert = dbi && $countones(byte_bits) > 4;
      line[9 * ui +: 8] = invert ? ~byte_bits : byte_bits;
      line[9 * ui + 8] = invert;
    end
    return line;
  endfunction
endclass
