Plan review
===========

The plan was reviewed before design work began, and a second reading of it
followed later. Each finding below keeps the failing case in short form, its
severity, what changed, and the test or run that covers it. Where the part
that covers a finding is not built yet, the finding stands in
``signoff/pending`` under its own key until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Cursors were taken around a centre no step had found yet. A start
       30 ps late at ss left 47 mV of eye after solving, 50 ps closed it.
     - high
     - Power-up sequence aligns, measures codes per UI, scans for a coarse
       centre with two-level drive, then measures cursors, solves and scans.
     - logic bench: power-up from 15 start codes a quarter UI apart
       (``powerup_start_000`` to ``powerup_start_126``)
   * - R2
     - Max-min over three phases with ties to the smaller swing let the
       swing shrink for free, and the centre eye fell from 271 to 88 mV.
     - high
     - Lexicographic compare (outer phases capped at a floor, centre,
       swing), never below the two-level centre opening.
     - ``tests/test_solver.py`` (R2 case: the old rule takes the centre from
       273 to 95 mV, the solver gives 313 mV); lane at tt
   * - R3
     - A 140 ps line at ff is barely one UI, so the scan saw a truncated eye
       and drift pushed the code off the end.
     - high
     - rx_dline is 7 bits with at least 2 UI at ff, and training centres in
       the middle UI.
     - ``delay_range`` and ``delay_step`` rows (``delay_line`` at ss and
       ff); logic bench ``delay_end_high`` and ``delay_end_low``;
       ``model_scan_check``
   * - R4
     - Changing the delay code with the strobe running let an edge in flight
       see code 0 or 63, with a runt clock.
     - high
     - Unit loads spread evenly so one step is one unit; codes change only
       while decisions are discarded.
     - ``benches/rx_dline_live.sp`` (``delay_live`` at ss with both wire
       loads: rows ``dline_live_pulse`` and ``dline_live_dropped``); its edge
       error of up to 38 ps against one step stays open
       (``dline_step_inflight``)
   * - R5
     - No idle-slot rule and no DAC settling in the model; VREF restored one
       word early was 146 mV off.
     - high
     - Tracker works in resumable pieces in slots of 64 words or more and
       waits the DAC's settling; DAC modelled as a first-order settle.
     - ``benches/rx_vref_dac.sp`` (settles to 1 mV in 12.5 ns at ss);
       logic bench ``slots``, ``gaps`` and ``no_grants``; the model's
       ``vref_unsettled_user`` assertion
   * - R6
     - Cursor pulses put the slicer outside the window of an LVT slicer, and
       a search ending on a ladder end passed as valid.
     - medium
     - Slicer with complementary input pairs rated over 0.1 to 0.9 vdd;
       pulses from code 3 to 5; a clipped search fails with its own code.
     - ``benches/rx_slicer.sp`` at tt (worst decision 31 ps over 0.1 to
       0.9 vdd); logic bench ``vref_clip`` (fail code 0x42)
   * - R7
     - At ff the two-level eye left the ladder's span, so no vertical edge
       was found.
     - medium
     - Scan the VREF axis on reduced drive where the predicted eye leaves the
       ladder.
     - ``model_scan_check`` at ff (model bench)
   * - R8
     - The CPU table left out characterisation, training, the wire-doubled
       lane and the faults.
     - medium
     - Delay codes in one transient, no shared cache between benches, CPU
       table replaced by measured figures.
     - README, measured CPU per bench
   * - R9
     - One evaluation a clock made a byte re-solve 442 µs, longer than the
       long run, so no new table ever took effect.
     - medium
     - 16 patterns a clock, byte re-solve under 30 µs, long run logs two
       table swaps.
     - logic bench (solve cycles of the byte, ``table_swaps``); model long
       run (swaps logged with their times)
   * - R10
     - DBI on the PRBS path left the DQ wire constant or altered 36% of the
       bits.
     - medium
     - DBI bypassed in PRBS, training and tracking; own PRBS phase per pin.
     - logic bench ``dbi``
   * - R11
     - Mismatch only in the slicers hid 7.3 ps of strobe duty error at 3
       sigma.
     - low
     - Seeded mismatch on every device of rx_strobe, rx_dline, rx_ckgen and
       rx_slicer.
     - lane at tt with seed 1 on every receiver timing and decision device;
       ``tools/strobe_duty_seeds.py`` (20 seeds)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The tracker cannot know how long an idle slot lasts. A 20-word pause
       with codes moved at its start returns data before VREF has settled.
     - high
     - Tracking starts a piece only on an idle grant, by which the user
       guarantees at least 64 further idle words, and finishes it within
       them. The model's traffic gets ungranted gaps of 1 to 63 words.
     - logic bench ``slots``, ``gaps`` and ``no_grants``; model traffic
   * - S2
     - The single-entry coordinate search never leaves two-level drive,
       because no single entry reaches all eight patterns that share the
       worst opening, and peak-to-peak swing ties every candidate.
     - high
     - Swing is the sum over all entries of the distance from mid-level;
       the search also moves pairs of entries and starts from de-emphasis
       tables of 1, 2 and 3 codes.
     - ``tests/test_solver.py``: the plan's search stalls on every typed-in
       set, the fixed solver meets an exhaustive search of all 8^8 symmetric
       tables on seven sets; the lane at tt
   * - S3
     - A 5% supply step moves the whole strobe path, not 12 ps as budgeted,
       and the jump can exceed the half-eye before the tracker re-centres.
     - medium
     - The jump is budgeted from simulation: at ss, code 64, seed 1, the
       delay line moves 16.5 ps and the strobe receiver with the clock
       generator 1.2 ps for 0.665 to 0.700 V. That fits the half-eye of the
       lane at ss but not a half-eye at the 0.35 UI limit (22 ps) with
       jitter. The tracker re-centres after the step; the model's long run
       steps the supply with traffic running at every corner.
     - model bench at ss: the step moves each pin's strobe 19.5 to 20.9 ps
       against a scanned eye of 0.79 UI (49 ps half-eye), and the run holds
       0 errors through it. A design at the 0.35 UI limit is not run.
   * - S4
     - The only 2-D scan runs at power-up, at 0 °C, so the scanned width
       says nothing of the hot end after the supply step.
     - medium
     - The margin scan runs again at the hot end of the ramp and after the
       step with the tracked table and codes; the smallest width of all
       scans is reported.
     - model bench (smallest width of the power-up, hot-end and
       after-step scans)
   * - S5
     - The model has no crosstalk, and the 20% agreement row is loose enough
       to hide it.
     - medium
     - The model adds the coupled step responses from each neighbour and
       from the strobe, characterised at each corner and driven by the
       actual neighbouring data. The lane already shows the strobe's steady
       pattern on an idle dq (about ±22 mV at tt).
     - ``tests/test_model.py`` (neighbour coupling by side);
       ``model_agreement`` at every corner
   * - S6
     - Stepping the delay code every strobe period measures edges that pass
       part of the line under each of two codes, which averages a large
       step with a small one.
     - medium
     - Each code is held four strobe periods, and only an edge that entered
       after the change and left before the next is measured. Edges are
       paired by continuity, because at ss the 63 to 64 change drops the
       pulse in flight.
     - ``benches/rx_dline.sp`` (in-flight edges off by up to 74 ps at tt, one
       dropped pulse at ss); lane characterisation at every corner

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The lane's superposition predicted 386 mV at ss against 316 mV
       measured (22%). Each clock's own instant, the strobe's coupled
       pattern, neighbour crosstalk and measured code levels together give
       317 mV.
     - high
     - The model evaluates each slicer at its own clock's delay, adds the
       neighbours' and the strobe's coupled responses driven by the actual
       data, and uses the measured code levels.
     - ``model_agreement`` at tt, ss and ff (``lane``);
       ``tests/test_model.py`` (neighbour coupling by side, eye height
       against a hand superposition)
   * - D2
     - Neighbour crosstalk at ss costs 60 mV of eye and the strobe 16 mV,
       against 60 mV budgeted for both.
     - medium
     - Crosstalk characterised per corner (each neighbour's coupled step
       response) and driven by the neighbouring pins' data in the model.
     - ``model_agreement`` at every corner; crosstalk per corner in the
       datasheet
   * - D3
     - One delay code serves both slicer clocks, and at ss ck_o sat up to
       12.4 ps from ck_e over eight seeds.
     - medium
     - The scan takes the best worse-of-two centre, each model pin carries
       its own seed's split, and the 20-seed split is a datasheet figure.
     - ``make strobe-seeds`` (20 seeds at ss, both wire loads);
       ``tests/test_strobe_duty_seeds.py``; model pins with their own clock
       offsets at three codes
   * - D4
     - The transmit blocks and the VREF DAC carried no mismatch.
     - medium
     - Seeded mismatch on tx_clkbuf, tx_ser4, tx_leg and rx_vref_dac in every
       lane and block deck.
     - ``tests/test_mismatch.py`` (transmit blocks and DAC carry mismatch,
       each pin its own seed); lane at every corner
   * - D5
     - The driver is not linear at ss, and codes 6 and 7 sit 19 to 29 mV
       above the sum of the bit pulses.
     - medium
     - The logic measures code levels 1 to 6; the solver and the model use
       them.
     - ``tests/test_solver.py`` (unequal levels pick another table);
       ``tests/test_solver_rtl.py`` (the logic's solver on the same
       levels); ``model_agreement`` at ss
   * - D6
     - The lane compare searched the record for a latency, so swapped
       slicers or one extra UI still passed.
     - medium
     - The lane compares at the latency and slicer mapping that the logic
       found, with preamble errors held to zero.
     - ``tests/test_lane.py`` (swapped slicers fail, one UI of extra latency
       fails, on recorded lanes too); lane at every corner
   * - D7
     - The lane's supplies are ideal.
     - medium
     - Package R and L and on-die decoupling for each supply in the lane
       decks.
     - every lane bench at every corner runs on the network (0.1 Ω and
       100 pH a supply, 500 pF and 100 pF on die);
       ``tests/test_lane_netlist.py`` finds a supply that bypasses its R and L
       or a slice supply without a decap; datasheet lines with and without
       the network at ss
   * - D8
     - Near and far crossings were paired by index, so the neighbours
       launched one UI off the grid at ss.
     - low
     - Each far crossing is paired with the near crossing before it.
     - ``tests/test_characterise.py`` (a flight longer than a UI, a far
       record that misses its first crossing)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Codes 0 and 7 settle at the rails, outside the ladder, so their
       search would end at a ladder end and stop power-up.
     - high
     - Codes 0 and 7 are the rails and are never searched; levels 1 to 6 are
       measured.
     - logic bench ``outer_levels`` case and power-up cases; PRBS rows at
       tt, ss and ff
   * - E2
     - Five characterisation points a corner at the first lane's cost
       exceeded the CI budget several times.
     - high
     - Three points a corner, transmitter and channel alone for the pulses,
       per-seed effects from small decks, no result shared between benches.
     - README CPU table from CI; CI wall time
   * - E3
     - A scan point of few decisions overstated the width, and a scan over
       a supply step could read too wide or too narrow.
     - high
     - At least 256 decisions a slicer a point, interleaved edges with
       repeated first points and a restart on disagreement, a 1-D re-centre
       after a jump; only complete scans count, each point checked against
       the eye at its instant.
     - logic bench ``scan_step_start``, ``scan_step_middle`` and
       ``scan_step_end``; ``model_scan_check``
   * - E4
     - The wire-2 section claimed every circuit row but held only the ss
       lane and the delay line.
     - low
     - The rows held at wire 2 in CI are stated, and a make target records
       every other margin at wire 2.
     - ``make wire2`` (lane, slicer offsets and every block bench at tt, ss
       and ff with both wire loads), recorded in the datasheet's wire-2 table;
       the model bench at ss with wire 2 in CI (``wire2_model_*`` rows)
   * - E5
     - The voltage budget's lines summed to 309 mV, not 316 mV.
     - low
     - Each line is one effect alone; together they give 317 mV.
     - ``model_agreement`` at every corner

Review of the logic, the model and the corners
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Every training unit had a copy for each pin: 39,242 cells in the
       kit's flow, whose whole run took 112 min at 4 threads and ended at
       −0.32 ns at ss.
     - high
     - The probe, margin_scan, cursor_est and ds_solver exist once and
       serve one pin at a time; one set of trial codes; the serial solver.
     - ``make synth`` (the flow's synthesis) in the README and
       ``doc/logic.rst``; ``logic_cells`` in ``signoff/pending`` while over
       18,000; logic bench, ``logic_reset`` and model rows at every corner
   * - F2
     - ``make synth`` ran a yosys script of its own, whose carries were not
       the flow's FAx1 chains.
     - high
     - ``make synth`` runs the flow's own synthesis and times its netlist
       at ss with the derate; adds on long paths are registered one a cycle.
     - ``make synth``; the flow rows come with the flow
   * - F3
     - Power-up-only training is not compared with tracking in any document.
     - medium
     - Open.
     - not built (``signoff/pending``)
   * - F4
     - At ss one pin's solved table loses 25 mV of vertical margin against
       two-level drive.
     - medium
     - Open.
     - not built (``signoff/pending``)
   * - F5
     - Two decks stop at their operating point at legal crossings.
     - high
     - Open. The lane bench starts a deck whose operating point is not
       found from zero state (the ff lane of CI needed it).
     - ``review_f5`` in ``signoff/pending``
   * - F6
     - The lane fell back to the reference solver when the model was not
       built.
     - medium
     - The fall-back is an error; the reference solver runs only with
       ``--standin``.
     - ``lane_logic_codes`` and ``wire2_lane_logic_codes``;
       ``test_lane_without_the_model_bench_fails_unless_standin``
   * - F7
     - ``compare_record`` took arguments that only planted test faults.
     - low
     - It takes the record only; the test builds the swapped and late
       records.
     - ``tests/test_lane.py`` D6 cases
   * - F8
     - A characterisation point costs 514 CPU-s.
     - medium
     - Open.
     - not built (``signoff/pending``)
   * - F9
     - At ss the logic's table gives less eye on transistors than two-level
       drive at the same codes.
     - high
     - Open.
     - not built (``signoff/pending``)

Review of the shared engine
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - With the engine passed on after every slot no unit would complete,
       because a VREF point needs more than one 64-word slot.
     - high
     - A unit keeps its pin until it ends; the rescans take the pins in
       turn.
     - logic bench ``short_slots``; ``scan_step_*``; model long runs
   * - G2
     - A serial solve overran the sequencer's time-out, the solve counter
       and the bench's training wait.
     - high
     - Solve time-out 524,288 cycles at power-up and 196,608 in tracking,
       24-bit solve counter (SOLVE_PU and SOLVE_TR in 256s), training wait
       6,000,000 words.
     - logic bench ``powerup_tt``, ``powerup_ss``, ``powerup_ff``; model
       long runs at every corner
   * - G3
     - A tracking pass with rescans outlasted the bench's 1,000,000-word
       scan waits.
     - high
     - Scan waits of 8,000,000 words, from the measured rescan of the byte.
     - logic bench ``short_slots`` (``rescan_words_short_slots``); model
       long-run rows at every corner
   * - G4
     - Probing one pin a pass would leave most pins unprobed through the
       ramp.
     - medium
     - Probe rounds stay byte-wide and run between the units.
     - model long runs (the tracked and untracked comparison comes with F3)
   * - G5
     - The shared parts leave too little of a 15,000-cell budget.
     - medium
     - Budget of 18,000 cells; slack and flow time bind.
     - ``make synth`` cells in the README; ``logic_cells``
