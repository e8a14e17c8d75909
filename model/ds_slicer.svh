// One slicer: VREF plus its own offset at that common mode.
class ds_slicer;
  ds_params params;
  int pin, side;
  bit stuck;                                    // never toggles (bench case)

  function new(ds_params params, int pin, int side);
    this.params = params;
    this.pin = pin;
    this.side = side;
  endfunction

  function real threshold(real vref);
    return vref + params.slicer_offset(pin, side, vref);
  endfunction

  function bit decide(real level, real vref);
    if (stuck) return 0;
    return level > threshold(vref);
  endfunction
endclass
