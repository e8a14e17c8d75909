// Driver codes of one wire by UI index, with the user-data flag of each UI.
class ds_line;
  // Histories of all wires of the byte are static, so the per-decision sums read them
  // without going through object handles; a new byte model clears its own wires.
  static byte unsigned code[WIRES][LINE_RING];
  static bit  user[WIRES][LINE_RING];
  static longint newest[WIRES];
  string name;
  int index;

  function new(string name, int index);
    this.name = name;
    this.index = index;
    newest[index] = -1;
  endfunction

  function void put(longint n, int value, bit is_user);
    if (n != newest[index] + 1) $fatal(1, "%s: UI %0d launched after UI %0d", name, n, newest[index]);
    code[index][n & (LINE_RING - 1)] = byte'(value);
    user[index][n & (LINE_RING - 1)] = is_user;
    newest[index] = n;
  endfunction

  function longint last();
    return newest[index];
  endfunction

  // UIs before grid time 0 carry code 0
  static function int code_of(int index, longint n);
    if (n < 0) return 0;
    if (n > newest[index] || n <= newest[index] - LINE_RING)
      $fatal(1, "index %0d: UI %0d outside the history (newest %0d)", index, n, newest[index]);
    return code[index][n & (LINE_RING - 1)];
  endfunction

  function int code_at(longint n);
    return code_of(index, n);
  endfunction

  function bit bit_at(longint n);
    return code_of(index, n) >= 4;
  endfunction

  function bit user_at(longint n);
    return n >= 0 && code_of(index, n) >= 0 && user[index][n & (LINE_RING - 1)];
  endfunction
endclass
