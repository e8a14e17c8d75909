// Reader of the model's text files: a header line, then one `name count values` record a line.
class ds_records;
  string path;
  string error;
  string header;
  real values[string][$];
  int line_of[string];
  bit used[string];

  static function bit is_number(string token);
    int i = 0;
    int digits = 0;
    byte c;
    if (token.len() == 0) return 0;
    c = token.getc(0);
    if (c == "+" || c == "-") i++;
    while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
      i++;
      digits++;
    end
    if (i < token.len() && token.getc(i) == ".") begin
      i++;
      while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < token.len() && (token.getc(i) == "e" || token.getc(i) == "E")) begin
      i++;
      if (i < token.len() && (token.getc(i) == "+" || token.getc(i) == "-")) i++;
      digits = 0;
      while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == token.len();
  endfunction

  static function bit is_count(string token);
    if (token.len() == 0) return 0;
    for (int i = 0; i < token.len(); i++)
      if (token.getc(i) < "0" || token.getc(i) > "9") return 0;
    return 1;
  endfunction

  function bit fail(int line, string message);
    error = $sformatf("%s line %0d: %s", path, line, message);
    return 0;
  endfunction

  // READ
  function bit read(string file, string header_start);
    int fd;
    int line = 0;
    string text;
    path = file;
    fd = $fopen(file, "r");
    if (fd == 0) begin
      error = $sformatf("%s: cannot open", file);
      return 0;
    end
    while ($fgets(text, fd) > 0) begin
      string tokens[$];
      string token;
      string name;
      int count;
      line++;

      // header
      if (line == 1) begin
        header = text;
        if (text.len() < header_start.len() || text.substr(0, header_start.len() - 1) != header_start) begin
          $fclose(fd);
          return fail(line, $sformatf("first line must start with '%s'", header_start));
        end
        continue;
      end

      // tokens
      token = "";
      for (int i = 0; i < text.len(); i++) begin
        byte c = text.getc(i);
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(c)};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0 || tokens[0].getc(0) == "#") continue;

      // record
      name = tokens[0];
      if (tokens.size() < 2 || !is_count(tokens[1])) begin
        $fclose(fd);
        return fail(line, $sformatf("record %s has no count", name));
      end
      count = tokens[1].atoi();
      if (tokens.size() != count + 2) begin
        $fclose(fd);
        return fail(line, $sformatf("record %s has %0d values, count says %0d", name, tokens.size() - 2, count));
      end
      if (values.exists(name)) begin
        $fclose(fd);
        return fail(line, $sformatf("record %s repeated", name));
      end
      for (int k = 2; k < tokens.size(); k++) begin
        if (!is_number(tokens[k])) begin
          $fclose(fd);
          return fail(line, $sformatf("record %s: '%s' is not a number", name, tokens[k]));
        end
        values[name].push_back(tokens[k].atoreal());
      end
      if (count == 0) values[name] = {};
      line_of[name] = line;
    end
    $fclose(fd);
    if (line == 0) begin
      error = $sformatf("%s: empty file", file);
      return 0;
    end
    return 1;
  endfunction

  // LOOK-UP
  function bit has(string name);
    return values.exists(name);
  endfunction

  function bit require(string name, int count);
    if (!values.exists(name)) begin
      error = $sformatf("%s: record %s missing", path, name);
      return 0;
    end
    used[name] = 1;
    if (values[name].size() != count)
      return fail(line_of[name], $sformatf("record %s has %0d values, %0d expected", name, values[name].size(), count));
    return 1;
  endfunction

  function real value(string name, int index);
    return values[name][index];
  endfunction

  function bit all_used();
    foreach (values[name])
      if (!used.exists(name)) return fail(line_of[name], $sformatf("unknown record %s", name));
    return 1;
  endfunction
endclass
