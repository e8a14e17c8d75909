// Real-number model of the byte: grid constants and the blocks' classes.
package ds_model_pkg;

  // GRID AND SIZES
  localparam real UI = 125.0;                   // ps
  localparam real WORD = 1000.0;                // ps, one clk cycle
  localparam real STROBE_PERIOD = 250.0;        // ps
  localparam real CODE_LEAD = 500.0;            // codes taken halfway through a word were set at its clk edge
  localparam int  D_BENCH = 4;                  // words from decision to rx_dec
  localparam int  PINS = 9;
  localparam int  CODES = 8;
  localparam int  STEP_SAMPLES = 2500;          // 1 ps grid
  localparam int  STROBE_SAMPLES = 250;
  localparam int  CLOCK_CODES = 17;             // 0, 8, ..., 120, 127
  localparam int  DAC_CODES = 128;
  localparam int  WIRES = PINS + 2;             // the byte's pins and the next bytes' pins beside it
  localparam int  LINE_RING = 1 << 22;          // UIs of history a wire keeps (power-up scans)
  localparam int  EDGE_RING = 256;              // clk edges of code history

  // SETTLING
  localparam real CLOCK_FLIGHT = 1000.0;        // ps, delay change to a clean clock
  localparam real VREF_SETTLED = 1.0;           // mV
  localparam real FLIP_SLOPE = 20.0;            // mV/ps, above any dq edge of the files (700 mV in 35 ps)

  // NOISE
  localparam real JITTER_RMS = 1.55;            // ps, above the 1.5 ps floor over a finite draw
  localparam real NOISE_RMS = 3.1;              // mV, above the 3 mV floor over a finite draw

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  `include "ds_records.svh"
  `include "ds_params.svh"
  `include "ds_noise.svh"
  `include "ds_line.svh"
  `include "ds_channel.svh"
  `include "ds_strobe.svh"
  `include "ds_dac.svh"
  `include "ds_slicer.svh"
  `include "ds_byte.svh"
  `include "ds_scan_check.svh"
  `include "ds_traffic.svh"

endpackage
