// Far-end level of one dq: own steps, the neighbours' coupled steps and the strobe's pattern.
class ds_channel;
  int own;                                      // indices of ds_line wires
  int side[2];                                  // a (lower index), b (higher index)

  function new(int own, int side_a, int side_b);
    this.own = own;
    side[0] = side_a;
    side[1] = side_b;
  endfunction

  // v(t) = sum_n [S_c[n](t - nUI) - S_c[n-1](t - nUI)]
  //      + sum_nbr sum_n (L(c_j[n]) - L(c_j[n-1])) / vdd * N_side(t - nUI)
  //      + P(t mod 250 ps)
  // UIs launched longer than the settling time before t have settled, so their terms
  // telescope to the level of the last of them (ds_params::settle).
  function real level(real t);
    longint newest = longint'($floor(t / UI));
    longint oldest = longint'($ceil((t - ds_params::settle) / UI));
    int own_before = ds_line::code_of(own, oldest - 1);
    int a_before = ds_line::code_of(side[0], oldest - 1);
    int b_before = ds_line::code_of(side[1], oldest - 1);
    real v = ds_params::level[own_before];
    real coupled_a = ds_params::level[a_before] * ds_params::nbr[0][STEP_SAMPLES - 1];
    real coupled_b = ds_params::level[b_before] * ds_params::nbr[1][STEP_SAMPLES - 1];
    if (newest > ds_line::newest[own] || newest > ds_line::newest[side[0]] || newest > ds_line::newest[side[1]])
      $fatal(1, "level at %.1f ps needs UIs not yet launched", t);

    // UIs still moving, one look-up point per UI
    for (longint n = oldest; n <= newest; n++) begin
      int slot = int'(n & (LINE_RING - 1));
      int own_code = n < 0 ? 0 : ds_line::code[own][slot];
      int a_code = n < 0 ? 0 : ds_line::code[side[0]][slot];
      int b_code = n < 0 ? 0 : ds_line::code[side[1]][slot];
      real tau = t - n * UI;
      int k;
      real f;
      if (own_code != own_before || a_code != a_before || b_code != b_before) begin
        k = tau >= STEP_SAMPLES - 1 ? STEP_SAMPLES - 2 : $rtoi(tau);
        f = tau >= STEP_SAMPLES - 1 ? 1.0 : tau - k;
        if (tau > 0.0) begin
          if (own_code != own_before)
            v += interpolate(ds_params::step[own_code][k], ds_params::step[own_code][k + 1], f)
                 - interpolate(ds_params::step[own_before][k], ds_params::step[own_before][k + 1], f);
          if (a_code != a_before)
            coupled_a += (ds_params::level[a_code] - ds_params::level[a_before])
                         * interpolate(ds_params::nbr[0][k], ds_params::nbr[0][k + 1], f);
          if (b_code != b_before)
            coupled_b += (ds_params::level[b_code] - ds_params::level[b_before])
                         * interpolate(ds_params::nbr[1][k], ds_params::nbr[1][k + 1], f);
        end
        own_before = own_code;
        a_before = a_code;
        b_before = b_code;
      end
    end
    return v + (coupled_a + coupled_b) / ds_params::vdd_mv + ds_params::strobe_at(t);
  endfunction

  static function real interpolate(real low, real high, real f);
    return low + f * (high - low);
  endfunction
endclass
