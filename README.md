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

Every figure below is from the transistor schematic in ngspice, with seed 1
of the receiver's threshold mismatch (15 mV sigma on every device of
rx_strobe, rx_dline, rx_ckgen and rx_slicer). The lane compares 127 PRBS7 bits
after a 16-bit preamble; that is no statement about a low error rate.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| PRBS7 errors in the compared bits | 0 | 0 | 0 | 0 | signoff run, `lane` |
| PRBS7 bits compared | 127 | 127 | 127 | at least 127 | signoff run, `lane` |
| eye height at the slicer input (mV) | 490 | 316 | 688 | at least 180 at ss | signoff run, `lane` |
| eye width at the slicer input (UI) | 0.914 | 0.904 | 0.924 | at least 0.55 at ss | signoff run, `lane` |
| energy, both supplies, compared window (pJ/bit) | 0.704 | 0.637 | 0.750 | at most 2.7 at tt | signoff run, `lane` |
| table (entries 0 to 7, then their complements) | two-level | 1 1 0 0 7 7 6 6 | two-level | | signoff run, `lane` |
| delay line, largest step (ps) | 3.52 | 5.67 | 2.95 | at most 8 at ss | `make benches`; signoff run, `delay_line` at ss and ff |
| delay line, range (ps) | 354 | 464 | 291 | at least 140 at ff | as above |
| slicer decision, 5 mV over 0.1 to 0.9 vdd (ps) | 31.0 | 40.9 | 23.4 | 60 (design point) | `benches/rx_slicer.sp`, no mismatch |
| VREF DAC settling to 1 mV after a full step (ns) | 9.4 | 12.5 | 7.6 | 16 (design point) | `benches/rx_vref_dac.sp` |
| channel loss at 4 GHz, 45 Ω ports (dB) | 2.00 | 2.40 | 1.64 | 2.0 ±0.1 at tt | `tests/test_channel.py`, `tools/plot_channel.py` |
| model eye against the lane | | | | within 20% | not built |

The lane samples at the middle of the two-level eye's open span, as the
margin scan will, not at its tallest point. At tt and ff the channel has so
little ISI that the solver keeps two-level drive. At ss it takes one code off
a repeated bit and keeps the first bit after a transition at full drive; the
superposition of the measured pulse responses in the same run gives 386 mV of
eye for that table against 349 mV for two-level drive at the same phase. The
crossed corners (slow and cold, fast and hot at low supply, passives against
transistors) have not been run. With every wire load doubled at ss the lane
still carries the PRBS with 314 mV and 0.898 UI of eye, but the delay line's
steps go erratic above code 112 and codes 125 and 127 lose the strobe (see
`signoff/pending`). `doc/datasheet.rst` has the pins, the conditions and how
each margin moves when wire loads double.

![eye at tt](doc/plots/eye_tt.png)

![channel loss](doc/plots/channel_loss.png)

The table that the lane uses comes from the project's reference direct-search
solver (`tools/desmo/solver.py`), and the strobe and VREF codes are chosen by
the lane bench from the same characterisation. The logic's own solver and
training replace both once the logic is built; until then this stands in
`signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine:

```
make lane     # the slice at the typical corner: characterise, solve, run PRBS7 through the lane
make test     # unit tests, block benches at tt, then signoff run signoff/desmo.toml
```

`make` builds the Python environment (`requirements.txt`) and regenerates the
channel netlist. `make benches` runs every block bench at tt (`CORNER=ss` for
another corner, `WIRE=2` for doubled wire loads), and `make plots` redraws the
channel plot.

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run` ends in one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing
item is listed in `signoff/pending` with its reason.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: leaf blocks, and the levels tx_driver, tx_strobe_drv, desmo_tx, desmo_rx and desmo_slice |
| `channel/` | chan_4mm, generated by `tools/make_channel.py` |
| `benches/` | a plain ngspice bench for each block, run by `tools/run_bench.py` |
| `tools/` | the lane bench (`corner.py`), solver, measurements, mismatch generator, plots |
| `tests/` | unit tests of the measurements, solver, channel, mismatch and lane netlist |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, the plan review table, plots |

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
