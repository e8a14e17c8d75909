// Strobe path of one pin: the delay code by clk edge and each slicer clock's instant.
class ds_strobe;
  ds_params params;
  int pin;
  byte unsigned code_of_edge[EDGE_RING];        // in effect during [e WORD - CODE_LEAD, (e+1) WORD - CODE_LEAD)
  longint newest = -1;

  function new(ds_params params, int pin);
    this.params = params;
    this.pin = pin;
  endfunction

  // value of rx_delay taken at half-word 2e
  function void set(longint e, int code);
    if (newest < 0)
      foreach (code_of_edge[i]) code_of_edge[i] = byte'(code);
    code_of_edge[e % EDGE_RING] = byte'(code);
    newest = e;
  endfunction

  function longint edge_of(real t);
    return longint'($floor((t + CODE_LEAD) / WORD));
  endfunction

  function int code_at(real t);
    longint e = edge_of(t);
    if (e > newest || e <= newest - EDGE_RING)
      $fatal(1, "pin %0d: delay code at %.0f ps outside the history", pin, t);
    return e < 0 ? code_of_edge[0] : code_of_edge[e % EDGE_RING];
  endfunction

  // a code change at a word boundary in (first, last]
  function bit changed_within(real first, real last);
    for (longint e = edge_of(first); e < edge_of(last); e++)
      if (e >= 0 && code_of_edge[e % EDGE_RING] != code_of_edge[(e + 1) % EDGE_RING]) return 1;
    return 0;
  endfunction

  // C_s(code) + dC_i,s(code)
  function real delay(int side, int code);
    return params.clock_delay(side, code) + params.pin_clock_offset(pin, side, code);
  endfunction

  // t = m UI + C_s(code) + dC_i,s(code), without jitter
  function real instant(longint m, int code);
    return m * UI + delay(int'(m & 1), code);
  endfunction
endclass
