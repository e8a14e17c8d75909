DESMO slice datasheet
=====================

The slice is one DQ and its forwarded strobe of the host write side, from
the four 2 GHz clock phases and the quarter-rate code bits to the two slicer
decisions at the far end of the 4 mm interposer line. Every figure here is
from the transistor schematic in ngspice with estimated wire loads and no
extracted layout. Where matching matters the receiver carries seed 1 of the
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

From one ``signoff run signoff/desmo.toml`` on the schematic, before the
logic was built. The table and codes came from the reference solver and the
lane bench's own characterisation at each corner. The lane now runs the
logic's table and codes; its figures from the CI run of the commit that added
the logic are in the README (eye height 464, 340, 688 and 288 mV at tt, ss, ff
and ss with wire 2).

============================================ ======= ======= ======= ========= ======================
figure                                       tt      ss      ff      ss wire 2 limit
============================================ ======= ======= ======= ========= ======================
PRBS7 errors in 127 compared bits            0       0       0       0         0 at every corner
eye height at the slicer input (mV)          490     316     688     314       at least 180 at ss
eye width at the slicer input (UI)           0.914   0.904   0.924   0.898     at least 0.55 at ss
energy, both supplies (pJ/bit)               0.704   0.637   0.750   0.650     at most 2.7 at tt
eye height predicted by superposition (mV)   528     386     714     385
strobe delay code chosen                     78      51      50      65
VREF codes chosen (even, odd)                67, 60  63, 60  60, 70  62, 61
raw slicer offset, seed 1, even (mV)         −4.6    −4.5    −4.5    −4.5
raw slicer offset, seed 1, odd (mV)          −12.1   −13.0   −12.0   −13.0
strobe path delay, code 0 (ps)               94      124     76      144
strobe path delay, code 127 (ps)             446     584     365     707
============================================ ======= ======= ======= ========= ======================

The table is two-level drive at tt and ff. At ss and at ss with doubled wire
loads it is 1 1 0 0 7 7 6 6 (entries for histories 000 to 111, then their
complements): one code off a repeated bit, full drive on the first bit after
a transition.

Supply network
--------------

The lane deck feeds each supply from its bench source through 0.1 Ω and
100 pH of package with 1 Ω across the inductor, and the slice holds 500 pF
of on-die decap on vdd_tx and 100 pF on vdd_rx, both scaled by cpass. Energy is taken at the bench
sources. Droop is the worst dip below the bench supply, and strobe-path
jitter the spread of each slicer clock's edges about its characterised
curve, worst of the two slicers, both over the 127 compared UIs. The
figures are from the schematic, seed 1, wire 1, each run with its own
characterisation and the logic's codes (``tools/corner.py lane --corner ss``
with and without ``--supply ideal``, and ``--corner tt``), on the delay line
of 32 taps and the strobe receiver with cross pairs.

============================================ ========== ============== ==========
figure                                       ss network ss ideal       tt network
============================================ ========== ============== ==========
PRBS7 errors in 127 compared bits            0          0              0
eye height at the slicer input (mV)          294.3      294.6          455.5
eye width at the slicer input (UI)           0.874      0.876          0.910
energy at the bench sources (pJ/bit)         0.655      0.654          0.769
droop at vdd_tx (mV)                         1.64       0              1.83
droop at vdd_rx (mV)                         0.08       0              0.11
strobe-path jitter, peak-to-peak (ps)        3.60       3.63           2.63
strobe-path jitter, rms (ps)                 0.90       0.91           0.68
model eye height against the lane (%)        0.26       0.35           0.12
============================================ ========== ============== ==========

The codes were delay 73, VREF 63 and 70 at ss, and 68, 66 and 66 at tt. The
network moves the eye and the strobe-path jitter by 1% or less at ss.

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

Every margin below is taken at ss, once with the corner's wire loads and
once with all of them doubled. Lane figures are from the ``signoff run``
above; block figures are from the block benches run by
``tools/run_bench.py --corner ss --wire 1`` and ``--wire 2`` (what
``make benches CORNER=ss WIRE=2`` runs).

=============================================== ========= ========= ==================
margin at ss                                    wire 1    wire 2    limit or point
=============================================== ========= ========= ==================
lane eye height (mV)                            316.1     313.7     180 (stretch 150)
lane eye width (UI)                             0.904     0.898     0.55
lane PRBS7 errors in 127 bits                   0         0         0
lane energy (pJ/bit)                            0.637     0.650     2.7 at tt
strobe path, largest step in the lane (ps)      4.85      18.9      8
strobe path, codes that pass the strobe         128       126
delay line bench, largest step (ps)             5.67      no edge   8
delay line bench at ff, range (ps)              291       325       140
slicer decision, 5 mV (ps)                      40.9      50.9      60
raw slicer offset, seed 1 (mV)                  −4.38     −4.38
strobe receiver duty error, seed 1 (ps)         −0.80     −0.86     3 at 3 sigma
clock generator skew (ps)                       0.49      0.35      2
serialiser crossing spread (ps)                 1.53      1.83
serialiser errors in 320 bits                   0         0         0
driver delay (ps)                               31.1      32.9
clock buffer skew (ps)                          0.31      0.30      2
VREF DAC settling, full step (ns)               12.5      12.5      16
=============================================== ========= ========= ==================

Doubled wire loads cost the eye little, because the driver's levels and
impedance carry no wire load and the data path's extra delay is common to
data and strobe. The delay line is the block that moves. Up to code 112 its
steps stay within 8 ps and it is monotonic. Above that the strobe pulse
shrinks along the line, the steps become erratic (from −16 to +19 ps) and
codes 125 and 127 lose the strobe. The delay line's own bench at ss then
stops, because code 127 puts no edge at the output. The lane never chooses a
code that passes no edge, and the codes that it chooses sit near the middle
of the range. At ff the range grows from 291 to 325 ps and the largest step
from 2.95 to 3.33 ps.

CPU time
--------

The measured CPU time of each bench is in the README.
