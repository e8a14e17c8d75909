// PRBS7 generator and stateless per-slicer checker, eight UI a clock.
module prbs #(parameter logic [6:0] SEED = 7'h7f) (
  input  logic       clk, rst_n,
  input  logic       enable,
  output logic [7:0] tx_bits,
  input  logic [7:0] rx_bits,
  output logic       err_e,
  output logic       err_o);

  // GENERATOR
  // x^7 + x^6 + 1 in Fibonacci form: state[6] is the next bit on the line
  function automatic logic [6:0] advance(input logic [6:0] state, input int steps);
    logic [6:0] next;
    next = state;
    for (int step = 0; step < steps; step++)
      next = {next[5:0], next[6] ^ next[5]};
    return next;
  endfunction

  logic [6:0] tx_state;

  always_ff @(posedge clk)
    if (!rst_n)
      tx_state <= SEED;
    else if (enable)
      tx_state <= advance(tx_state, 8);

  assign tx_bits = {tx_state[6] ^ tx_state[5], tx_state[0], tx_state[1], tx_state[2],
                    tx_state[3], tx_state[4], tx_state[5], tx_state[6]};

  // CHECKER
  // PRBS7 also obeys b[n] = b[n-12] ^ b[n-14], so decision j fails when
  // rx[j] ^ rx[j-12] ^ rx[j-14] is 1, and the three terms come from one slicer. That
  // check passes a slicer stuck at 0, so seven zeros in a row on one slicer fail too.
  // Each slicer sees PRBS7 itself (the stream decimated by two), whose longest run of
  // zeros is six.
  logic [13:0] history;                     // decisions j = -14..-1
  logic [21:0] stream;                      // stream[j + 14] = decision j, j = -14..7
  logic [7:0]  failed;

  assign stream = {rx_bits, history};

  // History loads every cycle, in reset too, so it carries no reset.
  always_ff @(posedge clk)
    history <= stream[21:8];

  always_comb
    for (int j = 0; j < 8; j++)
      failed[j] = stream[j + 14] ^ stream[j + 2] ^ stream[j];

  assign err_e = |{failed[0], failed[2], failed[4], failed[6]}
                 || {stream[20], stream[18], stream[16], stream[14], stream[12], stream[10], stream[8]} == 7'd0;
  assign err_o = |{failed[1], failed[3], failed[5], failed[7]}
                 || {stream[21], stream[19], stream[17], stream[15], stream[13], stream[11], stream[9]} == 7'd0;

endmodule
