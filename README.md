# DESMO

DESMO is the host write side of an HBM-style memory interface: one DQ and its
forwarded strobe at 8 Gb/s per pin over a 4 mm unterminated interposer line,
on the ASAP7 predictive FinFET kit at 0.70 V. The memory die's receiver is
plain, so all equalisation sits in the transmitter. Each UI's level comes
from a RAM-DAC table indexed by one pre-cursor and two post-cursor bits, and
an eight-level constant-impedance driver puts it on the line. The table is
solved by direct search from cursors measured through the receiver's own
slicers. The receiver has a strobe receiver, a 7-bit delay line, a clock
generator, and two StrongARM slicers, each against its own VREF DAC.

```
            ck0/90/180/270 (2 GHz, bench)
                  |
            tx_clkbuf x4
                  |
 words --> tx_ser4 x3 --> tx_driver (legs 1, 2, 4) --> pad --+
           tx_ser4 x2 --> tx_strobe_drv -----------> pads --+|
                                                            ||
 nbr_a, nbr_b (bench) ====== chan_4mm, 5 coupled lines =====++====
                                                            ||
       pads --> rx_strobe --> rx_dline --> rx_ckgen --+     ||
         ^                                ck_e  ck_o  |     ||
         +-- dqs_t/dqs_c                   |     |    |     ||
                     rx_vref_dac x2 --> rx_slicer E, O <-- pad (dq)
                                           |
                                     decisions (bench)
```

## Results

Transistor figures are from the schematic in ngspice with seed 1 of the 15 mV
threshold mismatch on every block where matching matters (receiver timing and
decisions, transmit clock buffers, serialisers, legs and the VREF DAC). Model
figures are from the real-number model around the logic in Verilator. The lane
compares 127 PRBS7 bits after a 16-bit preamble, which shows an open eye and
says nothing about a low error rate; a model run's bit count is given with its
noise and jitter.

### Transistor lane

The lane characterises the slice at its corner, trains the logic on the model
of that characterisation, and runs the transistor lane with the table, strobe
delay code and VREF codes that the logic found, at the latency and slicer
mapping of the logic's alignment, on the supply network (package R and L to
each slice supply, on-die decap). Figures from the `lane` bench in the
`signoff run` of `.ci/run` on a clean clone of commit 3cdc777. At ff neither
solver found the deck's operating point and it ran from zero state
(`doc/datasheet.rst`, Lane).

| figure | tt | ss | ff | ss wire 2 | limit |
|---|---|---|---|---|---|
| PRBS7 errors in 127 compared bits (preamble errors) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 |
| eye height at the slicer input (mV) | 457 | 339 | 693 | 286 | at least 180 at ss, wire 1 and 2 |
| eye width at the slicer input (UI) | 0.912 | 0.900 | 0.934 | 0.848 | at least 0.55 at ss, wire 1 and 2 |
| energy, both supplies (pJ/bit) | 0.769 | 0.644 | 0.745 | 0.666 | at most 2.7 at tt |
| model eye height against the lane's (%) | 0.11 | 3.11 | 0.60 | 1.08 | at most 20 |
| droop at vdd_tx (mV); strobe-path jitter, peak-to-peak (ps) | 1.65; 2.24 | 1.43; 3.23 | 2.44; 1.80 | 1.49; 3.29 | |
| table entries 000 to 111, first half | 1 1 0 0 7 7 6 6 | 1 1 0 0 7 7 6 6 | two-level | 1 1 0 0 7 7 5 5 | |
| delay code, VREF codes (E, O), latency (UI) | 68, 67 66, 30 | 74, 62 69, 29 | 37, 64 68, 31 | 54, 61 69, 29 | |
| characterised strobe codes that pass | 17 of 17 | 17 of 17 | 17 of 17 | 17 of 17 | all |

### Model and logic

Model figures are from the `model` bench in the same CI run: three
characterisation points a corner (0 and 95 °C at the corner's supply, 95 °C at
the stepped supply), training, then traffic over the temperature ramp and the
supply step with every pin on its own seed. Error rates from these runs are
estimates of the model with 1.55 ps rms jitter and 3.1 mV rms noise.

| figure | tt | ss | ff | ss wire 2 | limit |
|---|---|---|---|---|---|
| long run errors, nine pins | 0 | 0 | 0 | 0 | 0 |
| bits checked, smallest pin | 21.2 million | 20.9 million | 19.9 million | 20.7 million | at least 2 million |
| smallest scanned eye width (UI) | 0.841 | 0.820 | 0.858 | 0.817 | at least 0.35 |
| scan edges against the model's eye (steps) | 0 | 1 | 1 | 1 | at most 2 |
| failed checks of the run; assertion hits | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| jitter and noise applied (rms) | 1.550 ps, 3.100 mV | 1.550 ps, 3.100 mV | 1.550 ps, 3.100 mV | 1.550 ps, 3.100 mV | at least 1.5 ps, 3 mV |
| eye width at 1e-15, estimate (UI) | 0.699 | 0.656 | 0.746 | 0.672 | at least 0.3 (stretch) |
| strobe jump at the supply step, nine pins (ps) | +18.3 to +19.3 | −26.9 to −20.0 | +9.6 to +9.9 | −28.5 to −27.5 | |
| power-up of the byte (cycles); SOLVE_PU | 410,024; 328,192 | 464,441; 383,232 | 299,838; 215,552 | 521,982; 443,392 | 5 ms |
| table swaps logged (in the ramp, after the step) | 10 (0, 1) | 9 (0, 0) | 9 (0, 0) | 10 (1, 0) | |

Nine of the swaps at each corner are power-up's. With the pins refreshed and
re-solved in turn, and a requested rescan of the byte ahead of the refresh,
few tables change in the model's 0.2 ms ramp and after the step.

| figure | value | limit | run |
|---|---|---|---|
| logic bench cases | 31 of 32 pass, table_swaps a listed miss | no failure outside the listed misses | `logic` bench (model, `tests/cases/model_tt.params`) |
| outputs unknown after reset | 0 of 13 | 0 | `logic` bench, Icarus reset test |
| power-up of the byte at tt, ss, ff (cycles) | 366,296, 464,441, 299,838 | 5,000,000 (5 ms) | `logic` bench, `powerup_tt`, `powerup_ss`, `powerup_ff` |
| largest power-up solve of the byte (cycles) | 383,232 | | `logic` bench |
| largest tracking re-solve, one pin (cycles) | 22,784 | 100,000 | `logic` bench |
| requested rescan of the byte in 64-word slots (cycles) | 1,310,530 | | `logic` bench, `short_slots` |
| slicer offset after VREF training, worst of 20 seeds (mV) | 4.08 tt, 5.47 ss, 4.94 ff | at most 10 | `slicer_offset` bench (transistor schematic) |
| desmo_host cells at ss | 29,606, of which 4,439 flops | 18,000 (plan; `logic_cells` in `signoff/pending`) | `make synth` (the kit flow's own synthesis) |
| worst setup slack at ss, 5% derate (ns) | +0.002 | 0 | `make synth` (OpenSTA on the flow's netlist) |
| worst hold slack at ss (ns) | +0.069 | 0 | `make synth` |

### Blocks

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| delay line, largest step (ps) | 3.58 | 5.05 | 3.09 | at most 8 at ss | `make wire2`; `delay_line` at ss and ff |
| delay line, range (ps) | 334 | 444 | 274 | at least 140 at ff | as above |
| slicer decision, 5 mV over 0.1 to 0.9 vdd (ps) | 31.0 | 40.9 | 23.4 | 60 (design point) | `benches/rx_slicer.sp`, no mismatch |
| VREF DAC settling to 1 mV after a full step (ns) | 9.24 | 12.49 | 6.61 | 16 (design point) | `benches/rx_vref_dac.sp` in `make wire2` |
| VREF DAC smallest step, ss with passives 20% low (LSB) | | 0.53 | | at least 0.25 | `vref_dac` |
| channel loss at 4 GHz, 45 Ω ports (dB) | 2.00 | 2.40 | 1.64 | 2.0 ±0.1 at tt | `tests/test_channel.py`, `tools/plot_channel.py` |

At tt and ss the logic's table lowers some levels below full drive (first half
1 1 0 0 7 7 6 6); at ff the solver on the model keeps two-level drive. With
every wire load doubled the delay line keeps its steps within 8 ps and passes
the strobe at every code, and every block bench meets its limits at tt, ss and
ff, the live code step's in-flight error missing its design point as it does
with the corner's wire loads (`make wire2`, `doc/datasheet.rst`, Doubled wire
loads); the ff lane with doubled wire loads finds no operating point
(`review_f5` in `signoff/pending`). The crossed corners (slow and cold, fast
and hot at low supply, passives against transistors) are in
`doc/datasheet.rst`: every block held its figures there after the VREF
ladder's switches were widened, in runs made before the delay line of 32 taps
and not repeated since.

![eye at tt](doc/plots/eye_tt.png)

![training trace](doc/plots/training_trace.png)

![margin scan](doc/plots/margin_scan.png)

![channel loss](doc/plots/channel_loss.png)

The training trace and the margin scan are from the model's long run on the
committed typical characterisation (`make plots`, `tools/plot_model.py`).

## Set-up and use

Two commands do all set-up on a fresh machine:

```
make lane     # the slice at the typical corner: characterise, train the logic on the model, run PRBS7 through the lane
make test     # unit tests and block benches at tt, beside signoff run signoff/desmo.toml
```

`make` builds the Python environment (`requirements.txt`), regenerates the
channel netlist and builds the model around the logic (Verilator). `make
benches` runs every block bench at tt (`CORNER=ss` for another corner, `WIRE=2`
for doubled wire loads), `make synth` runs the kit flow's own synthesis of the
logic ($FLOW_HOME, `flow/config.mk`) and times its netlist with OpenSTA at the
slow corner with the 5% derate, `make plots` redraws the plots, and `make crossed` and `make
strobe-seeds` run the crossed corners and the 20-seed strobe path outside CI.

`make wire2` runs the transistor lane, slicer_offset and every block bench at
tt, ss and ff, each once with the corner's wire loads and once with them
doubled, and prints one table in which each wire-2 column is set against its
corner. Each run is saved in `build/wire2` with its exit status and CPU time,
so a second call only reprints the table; delete the folder to run again.
`WIRE2_BENCHES` and `WIRE2_CONDITIONS` choose the rows and columns, and
`WIRE2_JOBS` (4) and `WIRE2_LANES` (2) set how many runs, and how many of
them lanes, go at once. Its last results are in `doc/datasheet.rst`.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy
of the project, and each must make one row fail.

| fault | slip | row that catches it |
|---|---|---|
| `scan_centre_edge` | the margin scan centres a pin on the eye's right edge | `logic_bench` |
| `vref_range_resistor` | the VREF ladder's upper range resistor typed 6.4504 kΩ for 64.504 kΩ, so the lower code levels lie below the ladder and power-up training fails | `wire2_model_failed_checks` (the model bench at ss with doubled wire loads) |
| `vref_leg_digits` | the ladder's top leg typed 17.54 kΩ for 15.74 kΩ, so it steps down by about 6 LSB at code 63 to 64 | `vref_dac_step_rc_fast` |

The layout fault comes with the logic's flow (`signoff/pending`).

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
Verilator, Icarus Verilog, yosys with read_slang, OpenSTA, and `signoff`, the
project's sign-off command. `signoff run` ends in one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
`signoff/pending` with its reason.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: leaf blocks, and the levels tx_driver, tx_strobe_drv, desmo_tx, desmo_rx and desmo_slice |
| `channel/` | chan_4mm, generated by `tools/make_channel.py` |
| `benches/` | a plain ngspice bench for each block, run by `tools/run_bench.py` |
| `rtl/` | the logic, one module a file (`doc/logic.rst`, `doc/registers.rst`) |
| `model/` | the real-number model and the logic bench around `desmo_host` (`doc/model.rst`, `doc/logic_bench.rst`) |
| `flow/` | the kit flow's configuration and constraints for the logic, and the script that runs its synthesis |
| `tools/` | the command benches (`corner.py`: lane, model, logic, slicer_offset, characterise), characterisation, parameters, lane, reference solver, measurements, plots |
| `tests/` | unit tests; `tests/rtl/` testbenches, `tests/cases/` own inputs, `tests/faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, the plan review table, logic, model, plots |

## CPU time

Measured in the `.ci/run` of commit 3cdc777 on a clean clone with an empty
HOME on this machine (8 cores, `../shared` beside it), with one ngspice thread
a run. Bench CPU is what each bench printed for its own simulations; it rises
when more runs share the cores.

| part | CPU |
|---|---|
| `make test`'s unit tests (514 tests), beside signoff | 8.7 min wall |
| lane, one corner: characterisation at one point | 362 to 379 s |
| lane, one corner: the transistor lane transient | 375 to 452 s |
| model, one corner: characterisation at three points, six at once | 1,252 to 1,296 s |
| model, one corner: long run | 180 to 213 s |
| logic: 32 cases and the reset test, four at a time | 1,198 s (791 s wall) |
| slicer_offset, one corner: 20 seeds | 5.7 to 6.2 min |
| `signoff run`, spec check (four lanes, four models, three slicer-offset runs, four delay lines, two live-step runs, logic, DAC) | 34.2 min wall |
| `signoff run`, faults (three, side by side; the model bench at ss with doubled wire loads the longest) | 5.4 min wall |
| `.ci/run` whole | 40.3 min wall, 287 CPU-min |

The run of df592d3 before it (the same benches, its ff lane stopped at the
operating point) took 40.9 min wall and 293 CPU-min. The model's long runs
take 180 to 213 s, against 66 to 85 s with a copy of each unit for every pin,
because the rescans of the byte at the hot end and after the step now follow
one another.

Block benches at tt from `make test` in the same CI run (four at a time, beside
signoff), as CPU time. rx_dline and rx_dline_live run in `signoff run` instead
(`delay_line`, `delay_live`).

| bench | CPU |
|---|---|
| tx_leg | 0.8 s |
| tx_clkbuf | 14 s |
| tx_driver | 13 s |
| tx_strobe_drv | 5.9 s |
| tx_ser4 | 38 s |
| rx_strobe | 1.3 s |
| rx_ckgen | 1.7 s |
| rx_strobe_path | 2.5 s |
| rx_slicer | 6.5 s |
| rx_slicer_offset | 36 s |
| rx_vref_dac | 48 s |

CI took 40.3 and 40.9 min here against its 40-minute aim, and 50.7 min before
on a slower host (`ci_time` in `signoff/pending`).
