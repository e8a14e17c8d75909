Logic
=====

The logic of the byte runs in one clock domain at 1 GHz (one word of eight UI a pin a
cycle) with a 2 GHz tail in the data path. Every measurement runs on one shared engine,
the ``probe``. A point of the engine puts a pattern and trial codes on a set of pins,
waits for the codes to settle, and reduces each pin's decisions to a verdict. The
engine and the units built on it (the margin scan, the cursor estimate and the
solver) exist once and serve one pin at a time. Power-up trains the nine pins in turn.
Tracking probes the whole byte at once inside granted idle slots, and takes the pins
in turn for everything else.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - module
     - function
   * - ``desmo_host``
     - Top: the units' access to the engine, the line source of each pin (user data,
       PRBS, quiet or the engine's pattern), the solver, the failure record, and the
       data path of nine pins (``dbi_enc``, ``prbs``, ``gear84``, ``ramdac``).
   * - ``probe``
     - The engine. One point at a time: the pattern and direct codes, the slot window,
       the settling wait, the counted words, and per pin a majority of four decisions
       of each slicer, a PRBS pass per slicer, or an alignment.
   * - ``margin_scan``
     - Searches built from points: alignment, the UI of a 1010 pattern, the 1-D delay
       scan and the 2-D scan, of one pin. Scan point records on ``scan_pt``.
   * - ``cursor_est``
     - Levels of codes 1..6 and the cursors at three phases by VREF searches of slicer
       E, the offset estimate, and the solver's inputs, of one pin.
   * - ``ds_solver``
     - The direct search of one pin's table, on one adder and one comparator.
   * - ``seq``
     - Power-up sequence with a time-out and a fail code for every step.
   * - ``tracker``
     - Granted slots, the starved flag, probes, re-centres, rescans, the cursor
       refresh and the warm re-solves.
   * - ``pin_bank``
     - Data codes, table, latency and scan width of the nine pins, the trial codes of
       the pin a unit works on, the data codes shown, and the live codes on
       ``rx_delay``, ``rx_vref_e`` and ``rx_vref_o``.
   * - ``regs``
     - Register port, settings and counters (``doc/registers.rst``).

Time and latency
----------------

Word w is the cycle after the w-th clk edge that samples ``rst_n`` high, counted from
0, and its half-words 2w and 2w + 1 carry UIs 8w to 8w + 7 on ``phy_code``. Bits leave
the line source two words before their UIs reach ``phy_code``, and the engine's direct
codes one word before. Decision j of ``rx_dec`` in word w has stream index 8w + j, and
slicer E takes the even j. The latency L of a pin is the stream index less the UI index
it sampled. Every pattern of the logic repeats in 16 UI and the PRBS check needs no
reference, so the logic needs L modulo 16 only. LATENCY reports it in 24..39, because
the bench returns a decision four words after it is taken.

A point's command reaches the engine a cycle after the unit issues it, and the pin bank
registers each pin's applied flag and live mode, so the live codes change two cycles
after the engine decides to apply them. A word of ``rx_dec`` counts only when the
point's codes were live and settled over the words that its instants and the strobe
path's flight reach (four words, which covers slicer clocks up to 1.6 ns behind their
UI, and six for PRBS, whose check spans two words of history). A VREF move waits the DAC settling first: SETTLE words (16) for a full-scale
move, a smaller share for a move of fewer codes. Besides the moves a unit declares, the
pin bank measures every change of a live VREF code (``vref_move``, the bit length of the
largest over both slicers of every pin), so a unit that hands the pins back to their data
codes is waited out too. A delay code never moves by more than 64 in one word, so a
longer move is made in two words.

Power-up
--------

Training starts on CTRL train. Every pin goes to START_DELAY with VREF 64 and the
two-level table. Each pin then runs the steps below, while the others send their own
PRBS (or stay quiet under levels, pulses and alignment patterns).

#. Alignment. Eight ones and eight zeros at VREF 64, from START_DELAY up a quarter UI
   (QUARTER_UI codes) at a time, then down from it once the range end is passed, eight
   points at most. A code aligns when three words in a row show one rise at one stream
   phase, which gives L modulo 16.
#. UI. On a 1010 pattern, the codes where slicer E's majority flips on each side of the
   aligned code, found by stepping out a quarter UI and halving back, bound one UI. Its
   width gives the codes per UI and the quarter used from here on. Its centre moves by
   one UI when that brings it nearer code 64, so the pin keeps half a UI or more of range
   on each side. A flip at a range end moves the search a quarter UI into the next UI,
   twice at most.
#. Re-alignment at the UI centre, where the sampled UI is clean, fixes L.
#. Coarse centre: a 1-D delay scan on two-level PRBS at VREF 64, first step half a UI.
#. Levels of codes 1..6 at the centre, then at each phase (centre and a quarter UI
   either side) the code-3 baseline and the four taps of a code-5 pulse on code 3 every
   16 UI. Each pulse is placed so that its sampled UI falls on slicer E. The VREF of both
   slicers then goes to the rails' midpoint.
#. Solve from the two-level and de-emphasis starts.
#. 2-D scan on PRBS through the new table: VREF of both slicers first, each its own,
   then the delay axis for both slicers together at the new VREFs, with the centre in
   the middle of the span where both pass. If the delay centre moved by more than two
   codes from the coarse one, levels, cursors, solve and scan run once more.

A pin that fails a step keeps its codes and its fail code. ``fail`` rises, FAIL_PINS
marks the pin, and training goes on with the next pin. ``trained`` rises after pin 8.

Measurements
------------

A VREF search of a level or a cursor is seven steps from the top bit, each a majority
of four decisions of slicer E (two of four count as above). In tracking a search starts
from the value kept from the last measurement, brackets 16 codes in four steps, and is
searched again over the whole ladder when it ends at a bracket end. A whole-ladder search
that ends at code 0 or 127 is clipped. A clipped level of code 1 or 6 is replaced by the
mean of its rail and the next inner level and sets the level warning. Any other clipped
search fails the step.

The rails' midpoint comes from symmetry. S is the sum of the six levels, the midpoint
floor(4S/3) in eighths of a code comes from a serial division by three, and the rails
lie 635 eighths either side. Cursor k at a phase is the pulse search less the baseline
search at the same phase.

A PRBS point counts 64 words (256 decisions a slicer) and passes a slicer that made no
error. Each slicer is checked on its own decisions by the PRBS7 recursion b[n] = b[n-12]
xor b[n-14], which needs no lock, and seven zeros in a row on a slicer fail it as well.
A point spread over slots ends only once its last slot has given 32 counted words (a
PRBS7 period on each slicer), or with the last counted word of that slot when a large
VREF move leaves fewer. This keeps the last run of decisions at the point's codes as
long as a slot allows.

Margin scan
-----------

Each edge is a search from the centre. Untested, it steps out (the first step given by
the caller, then a quarter UI) until a point fails, then halves the bracket. The two
sides take turns point by point, and on the VREF axis a point sets one trial for each
slicer. When every edge is found, the last bracket of each is measured again two codes
further in, which must pass, and two codes further out, which must fail. A repeat that
disagrees is taken once more, and a second disagreement restarts the scan, three times
at most. A VREF edge starts at its ladder end. If the
ladder end passes, the eye leaves the ladder and the VREF axis is scanned again on
reduced drive (levels 2 and 5), and a second pass at a ladder end fails the scan. An
edge at a delay range end puts the centre half the last width in from the other edge,
held at the range end. In tracking the scan counts as clipped only when the centre is
so held (or both edges are at range ends), and the tracker then raises ``fail`` and
holds the pin; an eye that reaches past a range end with its centre inside is
followed.

A delay point passes only if both slicers pass PRBS and a 1010 point at the same codes
shows the pin's own UI: slicer E's majority equal to the one taken at the centre when
the scan started, and slicer O's the other value. The PRBS check alone passes at any
latency, so a delay point could otherwise sit in the eye of the next UI. The 1010 point
is taken before the PRBS point, so the last run of decisions at a point's codes is its
PRBS run.

The scan holds the state of its one pin and passes over it after every point. A pass
takes a cycle to read the pin's codes, one to choose its searchers, then stage A takes
the point it answered and its verdicts, stage B updates its searchers, stage C closes
the searchers and the axis and writes its results, and three more cycles choose, make
and write its next trial.

``scan_pt`` gives a record for each slicer of every scan point, E then O. Alignment and
probe points give none.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - bits
     - content
   * - [31]
     - restart: this attempt of scan_id on this pin is void, this record included
   * - [30]
     - complete: the scan is complete, and the record repeats the last point
   * - [29:24]
     - scan_id, counted for every 1-D and 2-D scan
   * - [23:20]
     - pin
   * - [19]
     - slicer, 0 E, 1 O
   * - [18]
     - axis, 0 delay, 1 VREF
   * - [17]
     - pass of that slicer at the point
   * - [16:10]
     - delay code of the point
   * - [9:3]
     - VREF code of that slicer at the point
   * - [2]
     - reduced drive
   * - [1:0]
     - 0

Tracking
--------

With CTRL track_en set and the byte trained, tracking runs in slots. A grant seen at a
clk edge leaves 64 idle words at the line source from the next cycle, because one user
word is still in the encoder. The line source switches a cycle after the logic asks and
lets go two words before the slot ends. Trial codes go live from the fifth word of a
slot, once the last user word has been sampled. They are back at the data codes two
words before the slot ends after a delay-only point, and the DAC settling of the
largest VREF move in the slot before it ends otherwise, so the data codes have settled
when the first user word is sampled. A new data code (a centre or VREF found by a
scan, or a probe's move) reaches the live codes only between the fourth word of a slot
and SETTLE + 5 words before its end, because a scan often ends after its slot. A point
that does not finish in one slot takes up the next, and a grant always restarts the
count at 64.

Probe rounds work on all followed pins at once. Every other unit serves one pin and
keeps it, over as many slots as it needs, until it ends; the next pin then takes the
unit.

#. Probe round: every followed pin is moved half its width less two codes to each side
   of its centre. Each side is a 1010 point, which must show the pin's own UI on both
   slicers, and a PRBS point. A pin that fails on one side moves two codes toward the
   other. The next round comes after eight granted slots of other work, after four
   when the round moved a pin, and at once when a pin moved the same way in two rounds
   running. A slow drift moves some pin in most rounds, and the refresh must still get
   slots between them to reach the solves.
#. A pin that fails on both sides is re-centred by a 1-D scan whose edges start from
   its probes, and owes a 2-D rescan. The pins that failed in one round are re-centred
   one after another before the next round. A pin that moved in the round before has
   had its eye leave both probes behind, so it moves on instead. A centre that would
   pass a range end stays there, raises ``fail`` and is held.
#. Between rounds the cursor refresh of one pin goes on one value at a time, the pins
   in turn. A warm search starts from the value that the last pin measured. After its
   last value the pin, if it measured clean, is loaded and re-solved from its table in
   use. A changed table is written at once, takes effect at the next word edge
   (``table_swap``) and owes a rescan.
#. Owed rescans run a point at a time while a re-solve holds the refresh. CTRL
   scan_req owes one to every pin, and such a requested rescan runs ahead of the
   refresh until every pin has been rescanned. The pins take the rescan in turn from
   the last one scanned, because a pin whose table changes owes another soon.

``starved`` rises when no grant comes for INTERVAL units of 256 words and falls at the
next grant. DBI is on only for user data. PRBS, training and tracking bypass it.

Fail codes
----------

The high nibble is the step (as in STATUS step), the low nibble the reason: 1 no
alignment, 2 unstable (three restarts), 3 clipped, 4 a delay edge at a range end or a
UI out of range, F time-out. A step's time-out counts cycles at power-up and, in
tracking, words of granted slots (every cycle of a re-solve).

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - code
     - step
     - cause
   * - 0x11
     - alignment
     - no aligned code in eight points
   * - 0x1F
     - alignment
     - time-out, 4,096 cycles
   * - 0x23
     - UI
     - 1010 flips at both range ends, or after two moves
   * - 0x24
     - UI
     - codes per UI outside 8..100
   * - 0x2F
     - UI
     - time-out, 8,192 cycles
   * - 0x32, 0x33
     - coarse centre
     - unstable; a delay edge clipped
   * - 0x3F
     - coarse centre
     - time-out, 8,192 cycles
   * - 0x42..0x45
     - levels
     - level of code 2..5 clipped
   * - 0x4F
     - levels
     - time-out of the measurement, 16,384 cycles, in the levels
   * - 0x50..0x5B
     - cursors
     - cursor clipped, 4 phase + tap + 1
   * - 0x5C..0x5E
     - cursors
     - baseline of phase 0..2 clipped
   * - 0x5F
     - cursors
     - time-out of the measurement in the cursors
   * - 0x6F
     - solve
     - time-out, 524,288 cycles
   * - 0x72, 0x73
     - 2-D scan
     - unstable; VREF eye leaves the ladder on reduced drive too
   * - 0x7F
     - 2-D scan
     - time-out, 65,536 cycles
   * - 0x81, 0x8F
     - re-alignment
     - no alignment at the UI centre; time-out, 4,096 cycles
   * - 0x9F
     - probe
     - time-out, 4,096 slot words
   * - 0xA2, 0xA3, 0xA4
     - re-centre
     - unstable; clipped; the centre at a range end
   * - 0xAF
     - re-centre
     - time-out, 16,384 slot words
   * - 0x42..0x5E, 0xBF
     - refresh
     - as at power-up; time-out of one value, 4,096 slot words
   * - 0xCF
     - re-solve
     - time-out, 196,608 cycles
   * - 0xD2..0xD4, 0xDF
     - rescan
     - as the re-centre; time-out of one point, 4,096 slot words

STATUS step shows the power-up state while training (1 to 8 as the codes above, 9 UI
result, 10 end of pin, 11 start of pin, 12 start, 14 next pin) and the tracker state
while tracking (2 choosing, 3 giving up a held rescan, 4 moving after a probe round, 9
to 13 as the codes above).

Solve budget
------------

The solver runs once a pin at power-up, twice when the centre moved, and the line waits
while it works. ``ds_solver`` works serially on one adder and one comparator, a Booth
digit of a cursor times a level a cycle with zero digits and zero cursors skipped: about
80 cycles a scored table. One pin's solve must stay within 250,000 cycles at power-up
and 100,000 for a re-solve, so that the byte's power-up stays within 5 ms. SOLVE_PU
reports the byte's power-up and SOLVE_TR the last pin's re-solve. On the 200 random
pairs of ``tests/test_solver_rtl.py`` the power-up solve takes at most 197,265 cycles
(median 75,342) and the re-solve 51,433 (median 13,402). The typed and level cases take
at most 184,828 and 13,398. The kit flow's synthesis of ``ds_solver`` alone gives 4,050
cells, 536 of them flops, and 73 ps of setup slack at ss with the 5% derate.

Measured on the model
---------------------

The figures below are from the real-number model (``doc/model.rst``) around the logic,
not from transistors. The cases ran in the ``logic`` bench of the CI run of commit
df592d3 on the three-point ``tests/cases/model_tt.params`` (``powerup_ss`` and
``powerup_ff`` on their own corner's file), seed 1. A word is one clk cycle.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - power-up of the byte, 15 start codes
     - 350,066 to 433,384 words
   * - power-up of the byte at the first point of the tt, ss and ff files
     - 366,296, 464,441 and 299,838 words
   * - SOLVE_PU, 15 start codes
     - 268,288 to 349,952 cycles
   * - SOLVE_TR, largest of the cases (one pin's re-solve)
     - 22,784 cycles
   * - requested rescan of the byte in 64-word slots (``short_slots``)
     - 1,310,530 words
   * - logic bench cases
     - 31 of 32 pass (``table_swaps`` fails, a listed miss), 1,206 CPU-s in all

Synthesis
---------

``make synth`` runs the kit flow's own synthesis of ``desmo_host`` (``flow/synth.sh``
with ``flow/config.mk``), whose adder mapping builds every carry as a ripple of FAx1
cells, and times its netlist with OpenSTA at the slow corner with the 5% derate. The
run on the present sources gave the figures below. A run of the same synthesis that
keeps the hierarchy (``SYNTH_HIERARCHICAL=1``, 30,574 cells in all) splits them by
module.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - cells
     - 29,606, of which 4,439 flops
   * - setup slack, worst of clk and clk2x
     - +0.002 ns
   * - hold slack
     - +0.069 ns

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - module (hierarchical run)
     - cells
   * - ``pin_bank``
     - 8,128
   * - ``margin_scan``
     - 4,790
   * - ``desmo_host`` itself (data paths of the nine pins, the engine's command)
     - 4,707
   * - ``ds_solver``
     - 3,923
   * - ``probe``
     - 3,275
   * - ``cursor_est``
     - 2,264
   * - ``tracker``
     - 1,736
   * - ``regs``
     - 1,111
   * - ``seq``
     - 640

Known limits
------------

- The design is over the plan's 18,000 cells. Most of what is left is per pin: the
  pin bank keeps data, shown and live codes, probe targets and a VREF move measure for
  each of the nine pins, and the data paths are nine copies.
- Setup is met with little margin, and ABC moves the worst path by tens of picoseconds
  between near-equal netlists (from −0.053 to +0.015 ns in the runs that led to the
  present sources). The routed flow's own timing is what counts.
- A requested rescan of the byte takes the pins one after another, about 1.3 ms of the
  model's 64-word slots (``short_slots``), and the refresh waits for it.
- The logic counts every word of a point, over several slots, while the last run at the
  point's codes may be shorter than a PRBS7 period when a large VREF move eats the slot.
- A VREF edge that lies just past code 127 is measured at code 126 or 127 (the noise
  closes the last code), and a noise-free check of such a point finds no edge within
  the ladder on that side.
