// VREF DAC of one slicer: the measured level of its code, settling with tau after a change.
// The settling is kept as the distance from the code's level, so a change of temperature
// or supply moves the level of a settled and of a settling code alike.
class ds_dac;
  ds_params params;
  byte unsigned code_of_edge[EDGE_RING];
  real start_of_edge[EDGE_RING];                // level less the code's level when the code last changed
  real since_of_edge[EDGE_RING];                // time of that change
  longint newest = -1;

  function new(ds_params params);
    this.params = params;
  endfunction

  function longint edge_of(real t);
    return longint'($floor((t + CODE_LEAD) / WORD));
  endfunction

  // value of rx_vref taken at half-word 2e, in effect from e WORD - CODE_LEAD
  function void set(longint e, int code);
    longint slot = e % EDGE_RING;
    longint previous_slot = (e + EDGE_RING - 1) % EDGE_RING;
    real change = e * WORD - CODE_LEAD;
    if (newest < 0) begin
      foreach (code_of_edge[i]) begin
        code_of_edge[i] = byte'(code);
        start_of_edge[i] = 0.0;
        since_of_edge[i] = -1.0e9;
      end
    end else if (code != code_of_edge[previous_slot]) begin
      start_of_edge[slot] = settle(code_of_edge[previous_slot], start_of_edge[previous_slot], since_of_edge[previous_slot], change)
                            - params.dac[code];
      since_of_edge[slot] = change;
    end else begin
      start_of_edge[slot] = start_of_edge[previous_slot];
      since_of_edge[slot] = since_of_edge[previous_slot];
    end
    code_of_edge[slot] = byte'(code);
    newest = e;
  endfunction

  function int code_at(real t);
    longint e = edge_of(t);
    if (e > newest || e <= newest - EDGE_RING)
      $fatal(1, "VREF code at %.0f ps outside the history", t);
    return code_of_edge[(e < 0 ? 0 : e) % EDGE_RING];
  endfunction

  // VREF(t) = dac(code) + start exp(-(t - since) / tau), start = VREF(since) - dac(code)
  function real settle(int code, real start, real since, real t);
    return params.dac[code] + start * $exp(-(t - since) / params.dac_tau);
  endfunction

  function real level(real t);
    longint e = edge_of(t);
    longint slot;
    void'(code_at(t));
    slot = (e < 0 ? 0 : e) % EDGE_RING;
    return settle(code_of_edge[slot], start_of_edge[slot], since_of_edge[slot], t);
  endfunction

  function bit settled(real t);
    real error = level(t) - params.dac[code_at(t)];
    return error <= VREF_SETTLED && error >= -VREF_SETTLED;
  endfunction
endclass
