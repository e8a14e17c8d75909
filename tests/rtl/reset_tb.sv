// Reset test of desmo_host: every input known, then counts outputs with x or z after reset.
`timescale 1ps / 1ps
module reset_tb;
  logic clk = 1'b0;
  logic clk2x = 1'b0;
  logic rst_n = 1'b0;

  // CLOCKS
  always begin
    #250 clk = 1'b1; clk2x = 1'b1;
    #250 clk2x = 1'b0;
    #250 clk = 1'b0; clk2x = 1'b1;
    #250 clk2x = 1'b0;
  end

  // INPUTS
  logic [63:0]  user_data = 64'h0123_4567_89ab_cdef;
  logic         user_valid = 1'b0;
  logic         idle_grant = 1'b0;
  logic [71:0]  rx_dec = 72'd0;
  logic [7:0]   reg_addr = 8'd0;
  logic [15:0]  reg_wdata = 16'd0;
  logic         reg_we = 1'b0;

  // OUTPUTS
  logic [107:0] phy_code;
  logic         phy_user;
  logic [62:0]  rx_delay;
  logic [62:0]  rx_vref_e;
  logic [62:0]  rx_vref_o;
  logic [15:0]  reg_rdata;
  logic         trained;
  logic         fail;
  logic         starved;
  logic [8:0]   dec_use;
  logic [8:0]   table_swap;
  logic         scan_pt_valid;
  logic [31:0]  scan_pt;

  desmo_host dut (
    .clk(clk), .clk2x(clk2x), .rst_n(rst_n),
    .user_data(user_data), .user_valid(user_valid), .idle_grant(idle_grant),
    .phy_code(phy_code), .phy_user(phy_user),
    .rx_delay(rx_delay), .rx_vref_e(rx_vref_e), .rx_vref_o(rx_vref_o), .rx_dec(rx_dec),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .trained(trained), .fail(fail), .starved(starved), .dec_use(dec_use),
    .table_swap(table_swap), .scan_pt_valid(scan_pt_valid), .scan_pt(scan_pt));

  // UNKNOWN OUTPUTS
  localparam int OUTPUTS = 13;
  localparam int CYCLES = 64;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"phy_code", "phy_user", "rx_delay", "rx_vref_e", "rx_vref_o",
                             "reg_rdata", "trained", "fail", "starved", "dec_use",
                             "table_swap", "scan_pt_valid", "scan_pt"};

  // Sampled between clk2x edges from the first cycle after release
  always @(negedge clk2x)
    if (rst_n) begin
      if ($isunknown(phy_code)) unknown[0] = 1'b1;
      if ($isunknown(phy_user)) unknown[1] = 1'b1;
      if ($isunknown(rx_delay)) unknown[2] = 1'b1;
      if ($isunknown(rx_vref_e)) unknown[3] = 1'b1;
      if ($isunknown(rx_vref_o)) unknown[4] = 1'b1;
      if ($isunknown(reg_rdata)) unknown[5] = 1'b1;
      if ($isunknown(trained)) unknown[6] = 1'b1;
      if ($isunknown(fail)) unknown[7] = 1'b1;
      if ($isunknown(starved)) unknown[8] = 1'b1;
      if ($isunknown(dec_use)) unknown[9] = 1'b1;
      if ($isunknown(table_swap)) unknown[10] = 1'b1;
      if ($isunknown(scan_pt_valid)) unknown[11] = 1'b1;
      if ($isunknown(scan_pt)) unknown[12] = 1'b1;
    end

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (CYCLES) @(posedge clk);
    for (int output_index = 0; output_index < OUTPUTS; output_index++)
      if (unknown[output_index]) $display("reset.unknown = %s", names[output_index]);
    $display("reset.outputs = %0d", OUTPUTS);
    $display("reset.cycles = %0d", CYCLES);
    $display("reset.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
