// The byte's far end: nine dq channels, their strobe paths, DACs and slicers, and noise.
class ds_byte;
  ds_params params;
  ds_line   lines[PINS];
  ds_line   outer[2];                           // next bytes' pins beside pins 0 and 8
  ds_channel channels[PINS];
  ds_strobe strobes[PINS];
  ds_dac    dacs[PINS][2];
  ds_slicer slicers[PINS][2];
  ds_noise  jitter[PINS];
  ds_noise  noise[PINS];
  int       outer_state[2];

  // last decision
  real last_instant, last_level, last_vref, last_noise;
  bit  last_unsettled, last_vref_unsettled, last_unknown;
  bit  last_flipped;                            // noise, jitter or VREF settling changed the decision

  function new(ds_params params, int seed, bit noisy);
    this.params = params;
    for (int pin = 0; pin < PINS; pin++) lines[pin] = new($sformatf("pin %0d", pin), pin);
    outer[0] = new("outer a", PINS);
    outer[1] = new("outer b", PINS + 1);
    for (int pin = 0; pin < PINS; pin++) begin
      channels[pin] = new(pin, pin == 0 ? PINS : pin - 1, pin == PINS - 1 ? PINS + 1 : pin + 1);
      strobes[pin] = new(params, pin);
      for (int s = 0; s < 2; s++) begin
        dacs[pin][s] = new(params);
        slicers[pin][s] = new(params, pin, s);
      end
      jitter[pin] = new(longint'(seed) * 1000 + 2 * pin + 1, JITTER_RMS, noisy);
      noise[pin] = new(longint'(seed) * 1000 + 2 * pin + 2, NOISE_RMS, noisy);
    end
    outer_state[0] = 15'h1b5d ^ (seed & 15'h7fff);
    outer_state[1] = 15'h6e21 ^ (seed & 15'h7fff);
    foreach (outer_state[s]) if (outer_state[s] == 0) outer_state[s] = 1;
  endfunction

  // LAUNCH
  // Outer neighbours run their own PRBS15 (x^15 + x^14 + 1), two-level.
  function void launch_outer(longint n);
    for (int s = 0; s < 2; s++) begin
      int b = ((outer_state[s] >> 14) ^ (outer_state[s] >> 13)) & 1;
      outer[s].put(n, (outer_state[s] >> 14) & 1 ? CODES - 1 : 0, 0);
      outer_state[s] = ((outer_state[s] << 1) | b) & 15'h7fff;
    end
  endfunction

  function void launch(longint n, int pin, int code, bit user);
    lines[pin].put(n, code, user);
  endfunction

  // DECISION
  // decision = v_i(t) + noise > VREF_i,s(t) + off_i,s(VREF_i,s(t)),
  // t = m UI + C_s(code) + dC_i,s(code) + jitter
  function bit decide(int pin, longint m);
    int side = int'(m & 1);
    bit decision;
    int code = strobes[pin].code_at(m * UI);
    last_instant = strobes[pin].instant(m, code) + jitter[pin].sample();
    last_level = channels[pin].level(last_instant);
    last_noise = noise[pin].sample();
    last_vref = dacs[pin][side].level(last_instant);
    last_vref_unsettled = !dacs[pin][side].settled(last_instant);
    last_unsettled = last_vref_unsettled
                     || strobes[pin].changed_within(last_instant - CLOCK_FLIGHT, last_instant);
    last_unknown = last_level != last_level || last_vref != last_vref;
    decision = slicers[pin][side].decide(last_level + last_noise, last_vref);

    // The clean decision is the one the scan check's noise-free eye assumes. Computing it
    // costs a second level, so it is skipped where noise, jitter and VREF settling cannot
    // have crossed the threshold.
    last_flipped = 0;
    if (!slicers[pin][side].stuck && !last_unknown) begin
      real clean_instant = strobes[pin].instant(m, code);
      real clean_threshold = slicers[pin][side].threshold(params.dac[dacs[pin][side].code_at(last_instant)]);
      real reach = magnitude(last_noise) + magnitude(last_vref - params.dac[dacs[pin][side].code_at(last_instant)])
                   + FLIP_SLOPE * magnitude(last_instant - clean_instant) + 1.0;
      if (magnitude(last_level - clean_threshold) < reach)
        last_flipped = decision != (channels[pin].level(clean_instant) > clean_threshold);
    end
    return decision;
  endfunction

  // NOISE-FREE EVALUATION
  // Signed distance of the level from the threshold toward the correct side, at a delay
  // code, a settled VREF code and a phase shift, without noise or jitter.
  function real margin(int pin, longint m, int delay_code, int vref_code, real shift, bit value);
    int side = int'(m & 1);
    real v = channels[pin].level(strobes[pin].instant(m, delay_code) + shift);
    real threshold = slicers[pin][side].threshold(params.dac[vref_code]);
    if (slicers[pin][side].stuck) return value ? -1.0 : 1.0;
    return value ? v - threshold : threshold - v;
  endfunction

  function bit ideal_pass(int pin, longint m, int delay_code, int vref_code, longint ui);
    return margin(pin, m, delay_code, vref_code, 0.0, lines[pin].bit_at(ui)) > 0.0;
  endfunction

  // UI whose eye holds the instant of slicer E at a delay code: K = m - n
  function int own_latency(int pin, int delay_code);
    real offset = strobes[pin].delay(0, delay_code) - params.half_time();
    return -int'($floor(offset / UI));
  endfunction
endclass
