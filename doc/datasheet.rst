DESMO slice datasheet
=====================

The slice is one DQ and its forwarded strobe of the host write side, from
the four 2 GHz clock phases and the quarter-rate code bits to the two slicer
decisions at the far end of the 4 mm interposer line. Every figure here is
from the transistor schematic in ngspice with estimated wire loads and no
extracted layout, except the model's eye height beside the lane and the
Logic section. Where matching matters the receiver carries seed 1 of the
15 mV threshold mismatch. A lane run compares 127 PRBS7 bits, which shows
that the eye is open and says nothing about a low error rate.

Pins
----

=================================== ========= =====================================================
pin                                 direction function
=================================== ========= =====================================================
ck0, ck90, ck180, ck270             in        2 GHz clock phases, 90° apart
b0w0..b0w3, b1w0..b1w3, b2w0..b2w3  in        code bits 0 to 2 of the four UIs of a word
dq_tx, dqs_t_tx, dqs_c_tx           out       transmitter pads (200 fF each)
dq_rx, dqs_t_rx, dqs_c_rx           in        receiver pads (200 fF each)
dl0..dl6                            in        strobe delay code
ve0..ve6, vo0..vo6                  in        VREF codes of the even and odd slicers
q_e, qb_e, q_o, qb_o                out       slicer decisions, held until the next clock edge
vdd_tx, vdd_rx, vss                 supply    transmitter and receiver supplies (500 pF and 100 pF on-die decap), ground
=================================== ========= =====================================================

Operating conditions
--------------------

====== ======= ======== ===== ================= =======
corner process vdd (V)  temp  rpass and cpass   wire
====== ======= ======== ===== ================= =======
tt     tt      0.700    25 °C 1.0               1
ss     ss      0.665    95 °C 1.2               1
ff     ff      0.735    0 °C  0.8               1
====== ======= ======== ===== ================= =======

``wire`` scales the 0.15 fF estimated load on every local net. The crossed
corners below are run outside CI (``make crossed``).

Crossed corners
---------------

Each block bench ran once, seed 1 where the block carries mismatch, at the
locked ss and ff and at four crossings of the specification's ranges. The
figures are from the transistor schematic (``make crossed``, table printed by
``tools/run_bench.py --table``); the column in brackets is the change from
the locked corner that the crossing sets out from. Every block held its
failure list and its design points at every crossing except the VREF ladder
with passives low against slow transistors, which was then mended.

==================================== ======= ======= ======== ========== ========== ========== ==============
figure                               ss      ff      ss cold  ff hot low ss RC 0.8  ff RC 1.2  limit or point
==================================== ======= ======= ======== ========== ========== ========== ==============
condition (°C, V, rpass and cpass)   95,     0,      0,       95,        95,        0,
                                     0.665,  0.735,  0.665,   0.665,     0.665,     0.735,
                                     1.2     0.8     1.2      0.8        0.8        1.2
serialiser errors                    0       0       0        0          0          0          0
clock buffer skew (ps)               0.31    0.39    0.26     0.29       0.31       0.36       2
driver impedance, lowest (Ω)         55.9    35.5    54.2     37.4       41.9       49.8
driver impedance, highest (Ω)        58.4    36.4    55.9     38.4       46.1       50.3
driver level error, worst code (mV)  6.7     3.8     4.2      2.8        12.2       2.0
strobe receiver duty (ps)            −0.62   −0.25   −0.53    −0.35      −0.42      −0.31      ±3
clock generator skew, largest (ps)   0.49    0.11    0.47     0.11       0.13       0.13       2
delay line, largest step (ps)        5.67    2.95    4.34     3.44       4.61       3.16       8 at ss
delay line, range (ps)               464     291     428      342        431        309        140 at ff
slicer decision, 5 mV (ps)           40.9    23.4    44.2     26.7       37.4       25.3       60
VREF DAC settling, full step (ns)    12.5    7.6     12.5     6.4        6.1        12.6       16
VREF DAC smallest step, first (LSB)  0.76    1.00    0.99     0.76       −0.02      0.98       monotonic
VREF DAC smallest step, mended (LSB) 0.88    1.00    1.00     0.88       0.50       0.99       monotonic
==================================== ======= ======= ======== ========== ========== ========== ==============

The ladder's switches were 520 Ω, and with the resistors 20% low the switch
error grew past one LSB at code 63 to 64. Doubling the switches (and setting
the legs to 2R less 260 Ω) keeps the smallest step at 0.50 LSB there, and the
``vref_dac_step_rc_fast`` row holds that crossing in CI. The mended row
of the table comes from ``benches/rx_vref_dac.sp`` on the widened ladder, run
by ``tools/run_bench.py`` with the same conditions (seed 1, schematic), not
from ``make crossed``. The slicer is
slowest at ss and cold (44.2 ps, against 40.9 ps hot), so ss is not the slicer's
worst temperature, but it keeps 16 ps of its 60 ps design point. With
passives low the driver's impedance follows the resistors (41.9 to 46.1 Ω at
ss), and its worst level error grows to 12.2 mV. The lane was not run at the
crossings. The delay-line rows are from the line of 16 taps and were not run
again on the line of 32 taps. The strobe receiver row is from the receiver
without cross pairs (``benches/rx_strobe.sp``, seed 1, run by
``tools/run_bench.py`` at the same conditions, not by ``make crossed``).

Lane
----

From the ``lane`` bench in the ``signoff run`` of the clean-clone CI run of
commit 3cdc777, on the schematic with seed 1. Each corner is characterised at
its own conditions, the logic is trained on the model of that
characterisation, and the transistor lane runs the logic's table, strobe
delay code and VREF codes, at the latency and slicer mapping of the logic's
alignment, on the supply network. The model's eye height is for the same
bits, instants and neighbours.

============================================ ======= ======= ======= ========= ======================
figure                                       tt      ss      ff      ss wire 2 limit
============================================ ======= ======= ======= ========= ======================
PRBS7 errors in 127 compared bits            0       0       0       0         0 at every corner
errors in the 16-bit preamble                0       0       0       0         0
eye height at the slicer input (mV)          457.2   339.0   692.8   286.2     at least 180 at ss
eye width at the slicer input (UI)           0.912   0.900   0.934   0.848     at least 0.55 at ss
energy, both supplies (pJ/bit)               0.769   0.644   0.745   0.666     at most 2.7 at tt
model eye height against the lane (%)        0.11    3.11    0.60    1.08      at most 20
droop at vdd_tx (mV)                         1.65    1.43    2.44    1.49
strobe-path jitter, peak-to-peak (ps)        2.24    3.23    1.80    3.29
worst slicer clock edge from its curve (ps)  1.5     1.9     8.5     2.4       UI/4 (map)
strobe delay code                            68      74      37      54
VREF codes (even, odd)                       67, 66  62, 69  64, 68  61, 69
latency (UI)                                 30      29      31      29
============================================ ======= ======= ======= ========= ======================

The table is 1 1 0 0 7 7 6 6 (entries for histories 000 to 111, then their
complements) at tt and ss, two-level drive at ff, and 1 1 0 0 7 7 5 5 at ss
with doubled wire loads. At tt the solved table gives 457 mV where the lane
of an earlier run gave 491 mV with two-level drive at nearly the same codes;
whether the logic keeps a solved table that its measured eye does not favour
is open work (``review_f9`` in ``signoff/pending``). At ff neither KLU nor
Sparse found the deck's operating point at delay 37, and the deck ran from zero
state (``doc/design_notes.rst``, Lane bench); its slicer clocks sit 8.5 ps
from their characterised curves at worst, against 1.5 to 2.4 ps where the
deck started from its operating point.

Supply network
--------------

The lane deck feeds each supply from its bench source through 0.1 Ω and
100 pH of package with 1 Ω across the inductor, and the slice holds 500 pF
of on-die decap on vdd_tx and 100 pF on vdd_rx, both scaled by cpass. Energy is taken at the bench
sources. Droop is the worst dip below the bench supply, and strobe-path
jitter the spread of each slicer clock's edges about its characterised
curve, worst of the two slicers, both over the 127 compared UIs. The
figures are from the schematic, seed 1, wire 1, each run with its own
characterisation and the logic's codes: the network columns from the lanes
of ``make wire2`` on commit 8530adc, the ideal column from
``tools/corner.py lane --corner ss --supply ideal`` on the same commit.

============================================ ========== ============== ==========
figure                                       ss network ss ideal       tt network
============================================ ========== ============== ==========
PRBS7 errors in 127 compared bits            0          0              0
eye height at the slicer input (mV)          339.0      339.3          490.9
eye width at the slicer input (UI)           0.900      0.902          0.936
energy at the bench sources (pJ/bit)         0.642      0.642          0.706
droop at vdd_tx (mV)                         1.43       0              1.93
droop at vdd_rx (mV)                         0.06       0              0.09
strobe-path jitter, peak-to-peak (ps)        3.23       3.14           2.54
strobe-path jitter, rms (ps)                 0.87       0.86           0.63
model eye height against the lane (%)        3.11       3.22           0.02
============================================ ========== ============== ==========

The codes were delay 74, VREF 64 and 70 and the table 1 1 0 0 7 7 6 6 at ss,
and delay 69, VREF 67 and 67 with two-level drive at tt. The network moves
the eye by 0.1% and the strobe-path jitter by 3% at ss.

Blocks
------

From the block benches at wire 1 in one ``make wire2`` run (seed 1 on the
seeded ones, transistor schematic), on the delay line of 32 taps and the
strobe receiver without cross pairs.

=========================================== ========= ========= ========= ====================
figure                                      tt        ss        ff        design point
=========================================== ========= ========= ========= ====================
delay line, largest step (ps)               3.58      5.05      3.09      at most 8 at ss
delay line, smallest step (ps)              1.52      1.97      1.16      monotonic
delay line, range (ps)                      334       444       274       at least 140 at ff
delay line, code 0 (ps)                     128       171       102
code stepped live, narrowest clock (ps)     91.0      83.8      97.8      at least 60
code stepped live, worst edge error (ps)    30.7      38.0      26.8      one step (open)
strobe receiver delay (ps)                  8.7       11.9      6.8
slicer decision, 5 mV, 0.1 to 0.9 vdd (ps)  31.0      40.9      23.4      60
VREF DAC settling to 1 mV, full step (ns)   9.2       12.5      6.6       16
driver impedance over the codes (Ω)         45.1–46.3 56.0–58.7 35.6–36.5 45 at tt
driver level error, worst code (mV)         3.0       7.2       3.6
slicer offset after VREF training, 20 seeds 4.08      5.47      4.94      at most 10
(mV)
=========================================== ========= ========= ========= ====================

The live-step figures are from ``benches/rx_dline_live.sp``, which steps the
code across 31 to 32, 63 to 64 and 95 to 96 and back with the strobe running
into both slicers. No strobe pulse was lost at any corner. An edge in flight
at a step errs by far more than one step, because load capacitors switched
in still hold the tap's level from when they were switched out. Decisions
are discarded while a code changes, and the rows hold what can outlast it.

Strobe path over 20 seeds
-------------------------

``make strobe-seeds`` runs the strobe path (pads, rx_strobe, rx_dline,
rx_ckgen) at ss over seeds 1 to 20 with each code held, and measures the
split (ck_o less ck_e less one UI) and the strobe receiver's duty error. The
split is given as 3 sigma about its mean over the seeds, the duty error as
|mean| + 3 sigma. Figures are from the transistor schematic.

=============================================== ========= =========
figure at ss, 20 seeds                          wire 1    wire 2
=============================================== ========= =========
ck_e to ck_o split, code 16 (ps)                9.8       11.7
ck_e to ck_o split, code 64 (ps)                17.3      20.7
ck_e to ck_o split, code 112 (ps)               24.0      30.2
strobe receiver duty error (ps)                 3.28      3.31
=============================================== ========= =========

Figures from ``tools/strobe_duty_seeds.py`` at ss with each wire load (what
``make strobe-seeds`` runs), on the delay line of 32 taps and the strobe
receiver without cross pairs. With the line of 16 taps the split was 10.4,
20.0 and 36.3 ps at wire 1, and at wire 2 code 112 lost the strobe on 4
seeds. No seed loses it now. The split grows with the code because each
tap's rise and fall delays drift apart under mismatch. At the middle code it
is 17.3 ps against the plan's 16 ps (eight seeds), and one delay code serves
both slicers, so the margin scan centres on the better worse-of-two. The
model's pins carry their own seeds' clock offsets at codes 16, 64 and 112.
The duty error misses its 3 ps design point after three attempts
(``strobe_duty_ss`` in ``signoff/pending``).

Doubled wire loads
------------------

``make wire2`` runs the transistor lane, the 20-seed slicer offsets and every
block bench at tt, ss and ff, once with the corner's wire loads and once with
every wire load doubled (w2). Figures are from the transistor schematic, seed 1
on the seeded benches. The block benches are from the ``make wire2`` run on
commit ac105e1, whose block circuits this commit keeps (later commits added
only the slice-level decap and the lane's package); the lanes are from the
``make wire2`` run on commit 8530adc, each with its own characterisation and
the logic's codes, on the supply network. CI holds the wire-2 rows at ss
(lane, delay step, live step, model) and at ff (delay range).

=========================================== ========= ========= ========= ========= ========= ========= ====================
margin                                      tt        tt w2     ss        ss w2     ff        ff w2     limit or point
=========================================== ========= ========= ========= ========= ========= ========= ====================
lane PRBS7 errors in 127 bits               0         0         0         0         0         —         0
lane eye height (mV)                        490.9     489.8     339.0     239.2     696.0     —         180 at ss, w1 and w2
lane eye width (UI)                         0.936     0.932     0.900     0.864     0.932     —         0.55 at ss
lane energy (pJ/bit)                        0.706     0.710     0.642     0.662     0.745     —         2.7 at tt
model eye height against the lane (%)       0.02      0.20      3.11      3.00      0.74      —         20
lane delay code chosen                      69        54        74        54        36        —
lane strobe codes that pass, of 17          17        17        17        17        17        —         all
lane droop at vdd_tx (mV)                   1.93      1.95      1.43      1.44      2.43      —
lane strobe-path jitter, p-p (ps)           2.54      2.57      3.23      3.19      1.87      —
delay line, largest step (ps)               3.58      4.28      5.05      6.27      3.09      3.29      8 at ss
delay line, smallest step (ps)              1.52      1.75      1.97      2.36      1.16      1.32      monotonic
delay line, range (ps)                      334       391       444       541       274       307       140 at ff
delay line, code 0 (ps)                     128       145       171       201       102       112
delay line, edges lost or late              0         0         0         0         0         0         0
code stepped live, narrowest clock (ps)     91.0      85.6      83.8      75.4      97.8      92.7      60 at ss
code stepped live, worst edge error (ps)    30.7      37.5      38.0      48.8      26.8      30.4      one step (open)
code stepped live, pulses lost              0         0         0         0         0         0         0 at ss
strobe receiver duty error, seed 1 (ps)     -0.35     -0.35     -0.62     -0.59     -0.25     -0.25     3 at 3 sigma
strobe path duty error, seed 1 (ps)         -0.44     -0.42     -0.91     -0.84     -0.26     -0.25     3
clock generator skew, worst (ps)            0.48      0.51      0.53      0.66      0.36      0.34      2
slicer decision, 5 mV (ps)                  31.0      37.4      40.9      50.9      23.4      27.2      60
slicer offset after training, 20 seeds (mV) 4.08      5.58      5.47      4.72      4.94      4.94      10
VREF DAC settling, full step (ns)           9.24      9.24      12.49     12.50     6.61      6.61      16
VREF DAC smallest step (LSB)                0.99      0.99      0.90      0.90      1.00      1.00      monotonic
clock buffer skew (ps)                      1.36      1.37      1.41      1.46      1.27      1.29      2
serialiser errors in 320 bits               0         0         0         0         0         0         0
serialiser crossing spread (ps)             4.11      4.89      5.30      6.38      3.54      4.04
serialiser narrowest pulse (ps)             121.8     121.0     121.4     120.6     122.2     121.7
driver impedance over the codes (Ω)         45.1–46.3 45.1–46.3 55.9–58.7 55.9–58.7 35.6–36.5 35.6–36.5 45 at tt
driver level error, worst code (mV)         3.0       3.0       7.2       7.2       3.6       3.6
driver leg group skew (ps)                  1.26      1.34      1.62      1.77      1.02      1.07
strobe driver pair skew (ps)                0.64      0.73      0.63      0.71      0.58      0.64
=========================================== ========= ========= ========= ========= ========= ========= ====================

The ff lane with doubled wire loads stopped at its operating point, so its
column is empty: with the logic's codes (delay 80, VREF 66 and 66, two-level
drive) neither KLU nor Sparse found the transient's first point, and ngspice
named the internal nodes of the delay line's MOS-capacitor loads
(``xload*.ncap_p``, ``ncap_n``) and then ``vdd_rx_bump``. The delay line's
own bench at ff with doubled loads passed. Giving those nodes a defined start
is open work (``review_f5`` in ``signoff/pending``).

How each margin moves when every wire load doubles:

- Lane eye. At tt it barely moves (490.9 to 489.8 mV, 0.936 to 0.932 UI):
  the driver's levels and impedance carry no wire load, and the data path's
  added delay is common to data and strobe. At ss it falls from 339.0 to
  239.2 mV and 0.900 to 0.864 UI, above the 180 mV and 0.55 UI rows held at
  ss with wire 2. The logic solved another table there
  (first half 1 1 0 0 6 7 5 5 against 1 1 0 0 7 7 6 6) and another delay
  code (54 against 74); the lane was not run with the wire-1 table at wire 2,
  so the shares of the table and of the wires in that drop are not
  separated. The model's eye stays within 3.0 to 3.1% of the lane's at ss.
- Energy rises 0.6% at tt and 3% at ss; supply droop and strobe-path jitter
  move by less than 0.05 mV and 0.05 ps.
- Delay line, the block that moves most. Its largest step grows 7 to 24%
  (5.05 to 6.27 ps at ss, against 8), its range 12 to 22% (274 to 307 ps at
  ff, against 140), and code 0 10 to 17%. It stays monotonic and passes
  every edge at every corner, and the lane's strobe passes every
  characterised code. The logic's delay code moves down because code 0 and
  every step are longer.
- Code stepped live. The narrowest slicer clock pulse loses 5 to 8 ps (83.8
  to 75.4 ps at ss, against 60), and the worst in-flight edge error grows 13
  to 28% (38.0 to 48.8 ps at ss, an open design point); no pulse is lost.
- Slicer decision time grows 16 to 24% (40.9 to 50.9 ps at ss, against 60).
- Serialiser crossing spread grows 14 to 20%; clock buffer, driver and
  strobe driver skews grow by at most 0.15 ps; the driver's impedance and
  levels do not move.
- Strobe receiver and strobe path duty, clock generator skew and the VREF
  DAC move by under 0.15 ps, 0.15 ps and 0.1%. The slicer offsets left after
  VREF training move by up to 1.5 mV either way, as their seeds fall on
  other trim codes.

Logic
-----

The logic's figures are from the kit flow's synthesis and from the real-number
model around the logic, not from transistors. Cells and slack are from
``make synth`` on commit df592d3 (the logic of 3cdc777), the cycles from the
``logic`` bench of the CI run of 3cdc777 on the committed characterisations
(seed 1).

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - figure
     - value
     - budget
   * - desmo_host cells (flops)
     - 29,606 (4,439)
     - 18,000
   * - worst setup slack at ss, 5% derate (ns)
     - +0.002
     - 0
   * - worst hold slack at ss (ns)
     - +0.069
     - 0
   * - power-up of the byte on the tt, ss and ff files (cycles)
     - 366,296, 464,441 and 299,838
     - 5,000,000
   * - power-up of the byte, 15 start codes (cycles)
     - 350,066 to 433,384
     - 5,000,000
   * - largest power-up solve of the byte (cycles)
     - 383,232
     - 
   * - largest tracking re-solve, one pin (cycles)
     - 22,784
     - 100,000
   * - requested rescan of the byte in 64-word slots (cycles)
     - 1,310,530
     - 

CPU time
--------

The measured CPU time of each bench is in the README.
