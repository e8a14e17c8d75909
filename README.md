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
mapping of the logic's alignment. Figures from `signoff sim signoff/desmo.toml
lane --corner C -j 1` one corner at a time.

| figure | tt | ss | ff | ss wire 2 | limit |
|---|---|---|---|---|---|
| PRBS7 errors in 127 compared bits | 0 | 0 | 0 ¹ | 0 | 0 |
| eye height at the slicer input (mV) | 480 | 294 | 688 ¹ | 290 | at least 180 at ss |
| eye width at the slicer input (UI) | 0.904 | 0.902 | 0.918 ¹ | 0.834 | at least 0.55 at ss |
| energy, both supplies (pJ/bit) | 0.742 | 0.651 | 0.748 ¹ | 0.670 | at most 2.7 at tt |
| model eye height against the lane's (%) | 0.71 | 1.44 | 0.12 ¹ | 1.02 | at most 20 |

¹ ff from the lane deck with the logic's codes run outside signoff
(`build/char5`), because training at ff stopped on an assertion in that
signoff run; the logic has since been mended and trains at ff on the model.

### Model and logic

| figure | value | limit | run |
|---|---|---|---|
| long run errors, tt, nine pins | 0 in 10.5 million bits a pin | 0 | model, `tools/plot_model.py` (long mode on `tests/cases/model_tt.params`, seed 1) |
| long run errors, ff | 0 in 5.2 million bits a pin | 0 | model, `tools/corner.py model --corner ff --params` one-point ff file |
| long run at ss | stopped on the unsettled_use assertion (145 hits) | no hit | model, three-point ss file; see `signoff/pending` |
| smallest scanned eye width (UI) | 0.818 tt, 0.880 ff | at least 0.35 | model, as above |
| scan edges against the model's eye (steps) | 0 tt, 0 ff | at most 2 | model, as above |
| jitter and noise applied (rms) | 1.55 ps, 3.10 mV | at least 1.5 ps, 3 mV | model |
| eye width at 1e-15, estimate (UI) | 0.748 ff | at least 0.3 (stretch) | `tools/desmo/budget.py` on the ff run's eye |
| logic bench cases | 28 of 28 pass | no failure | model, `tools/corner.py logic` |
| outputs unknown after reset | 0 of 13 | 0 | Icarus reset test |
| power-up solve of the byte (cycles) | 111,936 | 250,000 | logic bench |
| tracking re-solve (cycles) | 35,696 | 100,000 | logic bench |
| desmo_host cells at ss | 34,883 | 6,000 (plan) | `make synth` (yosys and OpenSTA) |
| worst setup slack at ss, 5% derate (ns) | −0.197 | 0 | `make synth` |
| worst hold slack at ss (ns) | +0.069 | 0 | `make synth` |

### Blocks

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| delay line, largest step (ps) | 3.52 | 5.67 | 2.95 | at most 8 at ss | `make benches`; `delay_line` at ss and ff |
| delay line, range (ps) | 354 | 464 | 291 | at least 140 at ff | as above |
| slicer offset after VREF training, worst of 20 seeds (mV) | 4.08 | 5.47 | 4.94 | at most 10 | `tools/corner.py slicer_offset --corner C` |
| slicer decision, 5 mV over 0.1 to 0.9 vdd (ps) | 31.0 | 40.9 | 23.4 | 60 (design point) | `benches/rx_slicer.sp`, no mismatch |
| VREF DAC settling to 1 mV after a full step (ns) | 9.4 | 12.5 | 7.6 | 16 (design point) | `benches/rx_vref_dac.sp` |
| VREF DAC smallest step, ss with passives 20% low (LSB) | | 0.53 | | at least 0.25 | `vref_dac` |
| channel loss at 4 GHz, 45 Ω ports (dB) | 2.00 | 2.40 | 1.64 | 2.0 ±0.1 at tt | `tests/test_channel.py`, `tools/plot_channel.py` |

The solved table is 1 1 0 0 7 7 6 6 at tt and ss (entries for histories 000
to 111, then their complements): one code off a repeated bit and full drive
on the first bit after a transition. At ff the channel has so little ISI that
the solver keeps two-level drive. With every wire load doubled at ss the lane
still carries the PRBS, but the delay line's steps go erratic above code 112
and codes 125 and 127 lose the strobe (see `signoff/pending`). The crossed
corners (slow and cold, fast and hot at low supply, passives against
transistors) are in `doc/datasheet.rst`: every block held its figures there
after the VREF ladder's switches were widened.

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
make test     # unit tests, block benches at tt, then signoff run signoff/desmo.toml
```

`make` builds the Python environment (`requirements.txt`), regenerates the
channel netlist and builds the model around the logic (Verilator). `make
benches` runs every block bench at tt (`CORNER=ss` for another corner, `WIRE=2`
for doubled wire loads), `make synth` synthesises the logic at the slow corner
and times it, `make plots` redraws the plots, and `make crossed` and `make
strobe-seeds` run the crossed corners and the 20-seed strobe path outside CI.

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
| `flow/` | synthesis script and constraints for the logic |
| `tools/` | the command benches (`corner.py`: lane, model, logic, slicer_offset, characterise), characterisation, parameters, lane, reference solver, measurements, plots |
| `tests/` | unit tests; `tests/rtl/` testbenches, `tests/cases/` own inputs, `tests/faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, the plan review table, logic, model, plots |

## CPU time

Measured on this machine (8 cores) with one ngspice thread a run. Block
benches at tt from `make benches` (three at a time), as CPU time. The lane's
parts as wall time within one whole `signoff run`, in which its four lane
runs and two delay-line runs share the 8 cores.

| bench | time |
|---|---|
| tx_leg | 1.2 s CPU |
| tx_clkbuf | 23 s CPU |
| tx_driver | 23 s CPU |
| tx_strobe_drv | 12 s CPU |
| tx_ser4 | 78 s CPU |
| rx_strobe | 4.0 s CPU |
| rx_ckgen | 3.7 s CPU |
| rx_strobe_path | 5.1 s CPU |
| rx_dline (128 codes held 1 ns each) | 681 s CPU |
| rx_slicer | 9.7 s CPU |
| rx_slicer_offset | 79 s CPU |
| rx_vref_dac | 99 s CPU |
| `tests/` | about 10 s |
| lane, one corner: strobe-path delay of 128 codes | 14 to 15 min wall |
| lane, one corner: pulse responses (in parallel with the above) | 6 min wall |
| lane, one corner: slicer trip points | 1 min wall |
| lane, one corner: 175 UI of the transistor lane | 8 to 10 min wall |
| `signoff run`, whole (tt, ss, ff, ss with wire 2, delay line at ss and ff) | 26 min wall |

The lane deck alone takes 10 CPU minutes for 23.6 ns at a 2 ps maximum
step, most of it in the 1,126 transistors' device evaluations. CI adds the
Python environment, the unit tests and the block benches at tt, about 2
minutes. `.ci/run` on a clean clone with an empty HOME took 29.6 minutes
here, at its 30-minute aim with no margin.
