// Runs ds_solver on the cases of a text file and prints each table with its cycles.
module solver_tb;

  localparam int LIMIT = 1_000_000;                   // cycles a solve may take before the run fails

  logic        clk, rst_n, start, warm;
  logic [95:0] cursors, levels;
  logic [23:0] init_table;
  logic [7:0]  floor_num;
  logic        busy, done;
  logic [23:0] table_out;

  ds_solver dut (.*);

  initial begin
    clk = 1'b0;
    forever #1 clk = ~clk;
  end

  // CASES
  // One solve a line: cursors, levels, init_table and floor_num in hex, warm as 0 or 1.
  // Inputs change on the falling edge.

  initial begin
    string path, line;
    int file, fields, solves, cycles, warm_flag;
    logic [95:0] cursor_word, level_word;
    logic [23:0] table_word;
    logic [7:0]  floor_word;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "solver_tb: no +cases=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "solver_tb: cannot open %s", path);

    rst_n = 1'b0;
    start = 1'b0;
    warm = 1'b0;
    cursors = '0;
    levels = '0;
    init_table = '0;
    floor_num = '0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if (busy !== 1'b0 || done !== 1'b0) $fatal(1, "solver_tb: busy or done after reset");

    solves = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%h %h %h %h %d", cursor_word, level_word, table_word, floor_word, warm_flag);
      if (fields != 5 || (warm_flag != 0 && warm_flag != 1))
        $fatal(1, "solver_tb: bad case line: %s", line);

      cursors = cursor_word;
      levels = level_word;
      init_table = table_word;
      floor_num = floor_word;
      warm = warm_flag[0];
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      do begin
        @(negedge clk);
        cycles++;
        if (cycles > LIMIT) $fatal(1, "solver_tb: solve %0d did not finish in %0d cycles", solves, LIMIT);
      end while (!done);
      if (busy !== 1'b0) $fatal(1, "solver_tb: busy with done");
      $display("solve %0d table %06h cycles %0d", solves, table_out, cycles);
      solves++;
      @(negedge clk);
    end
    $fclose(file);
    $display("solves = %0d", solves);
    $finish;
  end

endmodule
