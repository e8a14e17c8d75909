Logic bench
===========

The logic bench closes the loops of ``desmo_host`` around the real-number model
(``doc/model.rst``) and checks each case on what the logic shows at its ports and
registers. It is one mode of the model's binary::

    build/model/desmo_bench +params=FILE +mode=case +case=all

Each case starts from a fresh model and a reset of the logic, prints ``case.NAME =
pass`` or ``fail`` with a line for each failed check, and the run ends with
``logic.cases``, ``logic.failures``, ``logic.solve_pu_cycles`` (the largest power-up
solve of the byte, from SOLVE_PU after training) and ``logic.solve_tr_cycles`` (the
largest SOLVE_TR, read at the end of every case). An assertion of the model (``doc/model.rst``) hit inside a case fails that
case, and any hit makes the binary exit non-zero. Every wait is bounded by a word count,
so a logic that hangs fails its case rather than the run.

The ``logic`` command bench runs every case in a process of its own, four at once, on
the typical characterisation committed in ``tests/cases/model_tt.params`` (the
``powerup_ss`` and ``powerup_ff`` cases on their own corner's file)::

    build/venv/bin/python tools/corner.py logic [--jobs 4] [--rtl rtl] [--case NAME]

A case passes only when its process exits with status 0 and prints ``case.NAME =
pass``, ``logic.cases = 1`` and ``logic.failures = 0``. A crash, an assertion hit, a
missing verdict or a case that hits its word limit fails it. The stderr log names each
case with its verdict, the reasons it failed and its CPU seconds. The Icarus reset test
of ``desmo_host`` (``tests/rtl/reset_tb.sv`` on ``rtl/*.sv``) follows, and must watch
13 outputs. A reset test that does not compile, run or print its count stops the bench
with a non-zero exit.

A case whose failure is understood but not yet mended stays in and runs as a listed
miss (``LISTED_MISSES`` in ``tools/desmo/logic_bench.py``, each with its reason, and a
row of ``signoff/pending``). When it fails it counts in ``listed_misses``, not in
``failures``, and the log gives its reason. When it passes the log says so.

============================== ==================================================================
figure                         meaning
============================== ==================================================================
``failures``                   cases failed, listed misses left out
``listed_misses``              listed misses that failed
``cases``                      cases run (32)
``reset_unknown_outputs``      outputs of ``desmo_host`` unknown after reset (Icarus)
``solve_cycles_powerup``       largest ``logic.solve_pu_cycles`` of the cases that report it
``solve_cycles_tracking``      largest ``logic.solve_tr_cycles`` of the cases that report it
``powerup_words_tt``           words to train the byte in ``powerup_tt`` (likewise ``_ss``, ``_ff``)
``rescan_words_short_slots``   words for a requested rescan of the byte in ``short_slots``
``cases_cpu_s``                CPU seconds of the cases, added over their processes
============================== ==================================================================

The bench takes ``build/model/desmo_bench`` when its stamp matches the present sources,
and otherwise builds a binary of its own into the run folder (``doc/model.rst``). A
planted fault is applied by signoff to a copy of the project, whose stamp then differs
from the patched sources, so the bench builds from the patched ``rtl/`` even when the
fault gives no ``build`` command. ``--rtl DIR`` builds from another folder of logic in
the same way.

Cases run at the parameter file's first point unless said otherwise. Traffic in a case
is random user data with DBI, the line checked against the bench's own encoder.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - case
     - covers
     - checks
   * - ``powerup_start_NNN``
     - R1
     - One case for every quarter-UI start code (0, 9, ..., 126), written to START_DELAY
       before training: training finishes without ``fail`` within 6,000,000 words,
       4,096 words of traffic carry no error on any pin, and every pin's noise-free
       eye is open at its own delay and VREF codes.
   * - ``dead_slicer``
     - fail path
     - Slicer O of pin 3 never toggles. ``fail`` rises within the bench's limit, FAIL
       names pin 3 with a non-zero code, STATUS busy clears within 5,000,000 words, and
       the other eight pins then carry 4,096 words of traffic without error at the
       codes they trained to.
   * - ``vref_clip``
     - R6
     - The VREF ladder is squeezed so that the levels of codes 2 and 5 settle beyond its
       ends (ends halfway between the levels of codes 2 and 3, and of 4 and 5).
       Training fails with a non-zero code and busy clears.
   * - ``outer_levels``
     - E1
     - The ladder ends sit halfway between codes 1 and 2 and between codes 5 and 6, so
       only codes 1 and 6 lie beyond it. Training finishes, STATUS shows the level
       warning, and 4,096 words of traffic carry no error.
   * - ``delay_end_high``, ``delay_end_low``
     - R3
     - After training, with tracking and traffic with slots and gaps, the slicer clocks
       drift earlier (later) over 100,000 words by the delay left to code 127 (code 0)
       from pin 0's trained code plus 82.5 ps, then hold 50,000 words. Every pin's delay
       code must end at 127 (0), ``fail`` must be high, and no code may step by more than
       64 between words.
   * - ``slots``
     - R5, S1
     - Tracking with granted slots only, INTERVAL 8 (2,048 words), 60,000 words: no
       delay or VREF code changes outside a slot's 64 words, ``starved`` low after the
       first 4,096 words, no error, every user word on the line.
   * - ``gaps``
     - R5, S1
     - As ``slots`` with ungranted gaps of 1 to 63 words among the slots: no code change
       inside a gap.
   * - ``no_grants``
     - R5, S1
     - Gaps only, INTERVAL 4 (1,024 words): ``starved`` rises within 1,280 words, no
       code changes at all, no error, and traffic is never stopped.
   * - ``dbi``
     - R10
     - Training with dbi_en already set finishes; traffic with DBI matches the
       reference encoder and the DBI pin inverts some bytes; in PRBS mode with dbi_en
       set every pin, DBI included, obeys the PRBS7 recurrence b[n] = b[n-6] xor b[n-7]
       over 2,048 UIs, and no two pins carry the same sequence.
   * - ``table_swaps``
     - R9
     - Tracking and traffic over a 120,000-word ramp from 0 to 95 C on which the step
       and coupled responses also slow by up to 2.0 times, then the supply step with
       them slowed 2.4 times, for 100,000 words. Each response is stretched about the
       half-swing crossing of the code-7 step, so the ISI grows while the eye stays near
       its place, and the slowing is added to the file's own drift so that the solved
       table changes: on the synthetic tt file the reference solver goes from two-level
       drive to 1 1 0 0 7 7 6 5 at 2.0 and 95 C, and to 2 2 0 0 7 7 5 5 at 2.4 after the
       step. At least one swap during the ramp and one after the step, every swap in the
       first half-word of a word, and no error.
   * - ``scan_step_start``, ``scan_step_middle``, ``scan_step_end``
     - E3
     - Power-up at 95 C and the corner's supply, tracking and traffic, a reference
       rescan, then a second rescan with the supply stepped before its first point, at
       half the points of the reference scan (pin 0), or two points before its end.
       Every pin completes a scan within 8,000,000 words, and the worst wrong verdict of
       the complete scans lies within two steps of the model's true edge. Restarts are
       printed.
   * - ``short_slots``
     - G1
     - Tracking and traffic in which every granted slot is 64 words, the shortest the
       user may give, so that no PRBS scan point fits in one slot. A requested rescan
       must complete on every pin within 8,000,000 words, with no code change outside
       a slot and no error. The words it took are printed.
   * - ``powerup_tt``, ``powerup_ss``, ``powerup_ff``
     - G2
     - Power-up at the first point of the committed characterisation of each corner
       (``tests/cases/model_tt.params``, ``model_ss.params``, ``model_ff.params``), from
       the default START_DELAY: training finishes without ``fail`` (so within every
       step's time-out) and within 5,000,000 words, the 5 ms budget. The words and
       SOLVE_PU are printed.
