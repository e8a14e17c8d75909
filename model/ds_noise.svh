// Seeded Gaussian source: xorshift64* and Box-Muller, with the rms of what it gave.
class ds_noise;
  longint unsigned state;
  real sigma;
  bit  enabled;
  real sum_square;
  longint count;
  bit  spare_ready;
  real spare;

  function new(longint unsigned seed, real sigma, bit enabled = 1);
    state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    if (state == 0) state = 1;
    this.sigma = sigma;
    this.enabled = enabled;
  endfunction

  function longint unsigned next();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state * 64'h2545F4914F6CDD1D;
  endfunction

  // uniform on (0, 1]
  function real uniform();
    return (real'(next() >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function int below(int limit);
    return int'(next() % longint'(limit));
  endfunction

  function real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // one applied value, counted in the rms
  function real sample();
    real x;
    if (!enabled) return 0.0;
    x = sigma * gaussian();
    sum_square += x * x;
    count++;
    return x;
  endfunction

  function real rms();
    return count > 0 ? $sqrt(sum_square / count) : 0.0;
  endfunction
endclass
