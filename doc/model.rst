Real-number model of the byte
=============================

The model is the far end of the byte in SystemVerilog reals, run in Verilator around
the real ``desmo_host``. It is evaluated once per decision, never as a waveform. At the
instant of strobe edge ``m`` the level of pin ``i`` is formed from the characterised
responses, compared with the slicer's VREF and offset, and returned to the logic on
``rx_dec``. The logic sees nothing of the model except its decisions.

Equations
---------

For pin ``i`` and strobe edge ``m`` (slicer E for even ``m``, O for odd ``m``), with
every time on the UI grid in ps::

    t = m UI + C_s(code) + dC_i,s(code) + jitter
    v_i(t) = sum_n [S_c[n](t - n UI) - S_c[n-1](t - n UI)]
           + sum_j sum_n (L(c_j[n]) - L(c_j[n-1])) / vdd * N_side(t - n UI)
           + P(t mod 250 ps)
    decision = v_i(t) + noise > VREF_i,s(t) + off_i,s(VREF_i,s(t))

``S_c`` is the far-end step from code 0 to code ``c``, ``L(c)`` its end value, ``N_a``
and ``N_b`` the coupled responses to a full-swing step of the lower and upper
neighbour, and ``P`` the strobe's steady pattern on an idle dq. The neighbours of pin
``i`` are pins ``i - 1`` and ``i + 1`` with their actual codes. Pins 0 and 8 have an
outer neighbour from the next byte, which runs its own two-level PRBS15 (x^15 + x^14 +
1). ``C_s`` is the 17-code curve of each slicer clock, linear between codes, and
``dC_i,s`` the pin's own offset at codes 16, 64 and 112, linear between them and held
beyond. The slicer offset is given at 0.2, 0.5 and 0.8 vdd, linear between them and
held beyond.

Terms of UIs launched longer ago than the responses take to settle telescope to the
level of the last of those UIs, so each decision sums only the UIs still moving. The
settling time is the last sample at which any step or coupled response is more than
10 uV from its end value. The truncation error stays below 0.1 mV on the synthetic
file, whose 180 ps tail is slower than a characterised line's.

The VREF DAC of each slicer follows a first-order settle toward the measured level of
its code::

    VREF(t) = dac(code) + (VREF(t0) - dac(code)) exp(-(t - t0) / tau)

where ``t0`` is the last code change. A change of temperature or supply moves
``dac(code)`` at once, and a settling VREF keeps its distance from it, so the supply
step itself never leaves a VREF unsettled. Jitter (1.55 ps rms) and noise (3.1 mV rms)
come from the model's own generators, xorshift64* with Box-Muller and a fixed seed per pin,
so results do not depend on the simulator's random functions. The model reports the
rms of what it applied. The targets sit 3% above the 1.5 ps and 3 mV that the model
must apply, because the rms of a finite draw at exactly 1.5 ps came out at 1.4999 ps.

Every parameter is interpolated in temperature and supply from the file's three
points::

    P(T, V) = p0 + (p1 - p0) (T - T0) / (T1 - T0) + (p2 - p1) (V - V1) / (V2 - V1)

A one-point file is used as it is.

Blocks
------

=========================== ==========================================================
file                        block
=========================== ==========================================================
``model/ds_records.svh``    reader of the text files (header line, ``name count values``)
``model/ds_params.svh``     parameter loader, interpolation and look-ups
``model/ds_noise.svh``      seeded Gaussian source with the rms it applied
``model/ds_line.svh``       driver codes of one wire by UI, with the user-data flag
``model/ds_channel.svh``    dq level at an instant (own steps, neighbours, strobe)
``model/ds_strobe.svh``     strobe path of a pin: delay code by word and clock instants
``model/ds_dac.svh``        VREF DAC of a slicer with its settling
``model/ds_slicer.svh``     slicer threshold with its offset
``model/ds_byte.svh``       the nine pins, their decisions and noise-free margins
``model/ds_scan_check.svh`` margin scan points against the model's eye
``model/ds_traffic.svh``    user traffic, idle slots and gaps, reference DBI encoder
``model/ds_bench.sv``       testbench top around ``desmo_host``, assertions
``model/ds_modes.svh``      modes train, long and compare
``model/ds_cases.svh``      logic bench cases (``doc/logic_bench.rst``)
=========================== ==========================================================

The present point's arrays and the wires' code histories are static class members,
because a decision reads about fifty of them and Verilator counts every access through
an object handle. One byte model exists at a time.

Timing with the logic
---------------------

The bench releases ``rst_n`` between clock edges. Grid time 0 is the first ``clk2x``
rising edge after the release, halfway through the ``clk`` cycle of word 0, so the first
half-word of word ``w`` is half-word ``2w``. The bench takes every output of the logic
just before a ``clk2x`` rising edge, with the value the logic holds there.

=================================== ====================================================
signal                              taken as
=================================== ====================================================
``phy_code``, ``phy_user``          at ``clk2x`` edge ``h``: UIs ``4h .. 4h+3``, launched at ``4h UI``
``table_swap``                      at ``clk2x`` edge ``h``, only even ``h`` allowed
``rx_delay``, ``rx_vref_e/o``       at edge ``2w``: set at the ``clk`` edge starting word ``w``, in effect from ``1000w - 500`` ps
``rx_dec``                          set at edge ``2w`` for the ``clk`` edge ending word ``w``: decisions ``8 (w - 4) .. + 7``
``dec_use``                         during word ``w``: refers to the ``rx_dec`` of word ``w``
``scan_pt``                         at edge ``2w`` while ``scan_pt_valid``
=================================== ====================================================

A decision of edge ``m`` therefore has stream index ``m + 8 D_BENCH`` with
``D_BENCH = 4`` words, and samples UI ``n = m + 8 D_BENCH - L`` at the logic's latency
``L``. The strobe edge uses the delay code in effect at ``m UI``. On the synthetic tt
file the logic's latency agrees with the model's own mapping (the UI whose eye holds
slicer E's instant), which is the check that both ends of the return path are counted
alike.

Parameter file
--------------

The file of section 6 of the interface: a first line ``# generated by`` naming its
command, then one ``name count values`` record a line (``corner``, ``points``,
``vdd_corner``, ``vdd_step`` and every ``pK.`` record). A missing, repeated, unknown or
miscounted record, a value that is not a number, or points not laid out as (T0, V),
(T1, V), (T1, V') stops the bench with a non-zero exit.

``tools/desmo/model.py synthetic`` writes a synthetic file from simple RC shapes and the
lane's datasheet figures. It exists for developing the model and its tests only, and
its first line says so. No figure from it is a result.

Bench binary
------------

``make model`` builds ``build/model/desmo_bench`` once (Verilator ``--binary
--timing``, one build job) and writes ``desmo_bench.sources`` beside it, a SHA-256 of
the names and contents of ``model/*.sv``, ``model/*.svh`` and ``rtl/*.sv``. A bench that
finds the stamp missing or different builds its own binary into its run folder. The
check is by content because a copy of the project keeps the file times of the clean
tree. ``tools/desmo/model.py run MODE --params FILE`` runs a mode and prints its
figures; a non-zero exit or a missing figure fails.

=================== ===========================================================================
plusarg             meaning
=================== ===========================================================================
``+params=FILE``    parameter file (every mode)
``+mode=MODE``      ``train``, ``long``, ``compare`` or ``case``
``+seed=N``         seed of noise, jitter, traffic and outer neighbours [1]
``+quiet``          no noise and no jitter
``+verbose``        print assertion hits and wrong scan verdicts (first 50)
``+train_words=N``  words allowed for power-up [6,000,000]
``+ramp_words=N``   long: words of the 0 to 95 C ramp [200,000]
``+bits=N``         long: checked bits wanted on every pin [2,000,000]
``+scan_words=N``   long: words allowed for a requested scan of the byte [8,000,000]
``+max_words=N``    long: words allowed for the traffic as a whole [4,000,000]
``+eye=FILE``       long: noise-free eye dump [``model_eye.txt``]
``+stim=FILE``      compare: stimulus (``tools/desmo/model.py`` ``write_stimulus``); its
                    ``vref_step word code`` sets both VREF codes from the clk edge of that word
``+trace=FILE``     compare: each decision of the window with its instant and levels
``+case=NAME``      case: one case, a prefix (``powerup``) or ``all``
=================== ===========================================================================

Modes
~~~~~

``train`` powers up at the file's first point and prints each pin's delay, VREF codes,
latency and table, the power-up solve cycles, and the model's own noise-free view of
pin 0's solver inputs (code levels in eighths of a VREF step and cursors in steps, slicer
E frame), labelled ``model_``. It fails if training fails.

``long`` powers up at 0 C and runs traffic: bursts of 128 to 1023 random words with DBI,
then either a granted idle slot of 64 to 256 words (``idle_grant`` on its first word) or
an ungranted gap of 1 to 63 words, half each. The temperature ramps from 0 to 95 C, a
rescan is requested at the hot end, the supply steps to the other end of its range, and
a second rescan is requested. Traffic goes on until every pin has carried the bits
asked for. The reference DBI encoder checks every user UI on the line, and each decision
on a user UI is checked against the line. Noise-free eyes of every pin are dumped after
power-up, at the hot end and at the end, each at the pin's data codes (those of its
latest user word, since tracking may hold a probe's codes at that moment), and
``tools/desmo/budget.py`` reads them.

``compare`` has no logic. Pin 0 carries the stimulus codes, the lower neighbour (outer
a) and pin 1 carry the neighbour bits at codes 0 and 7, and every other pin is quiet.
Without noise or jitter it prints the eye height at the model's own instants, both
slicers overlaid, over the UI window. With ``latency`` in the stimulus, UI ``n`` is
decided by edge ``n + L - 32``, else by the edge whose slicer E instant falls in that UI
by the model's own curves.

``case`` runs the logic bench (``doc/logic_bench.rst``).

Figures of the long run
~~~~~~~~~~~~~~~~~~~~~~~

================================ ============================================================
figure                           meaning
================================ ============================================================
``model.errors``                 decisions on user UIs that differ from the line, all pins
``model.bits``                   checked decisions on user UIs, smallest over the nine pins
``model.errors_pinN``            the same two counts for pin ``N``
``model.bits_pinN``
``model.scan_eye_width_ui``      smallest width of a complete scan, delay codes to ps by the model's curve
``model.scan_error_steps``       worst wrong verdict of a complete scan, steps to the true edge
``model.scan_noise_decided``     scan points whose verdict the applied noise and jitter decided
``model.jitter_rms_ps``          rms of the jitter applied
``model.noise_rms_mv``           rms of the noise applied
``model.table_swaps``            table swaps, each with time, pins, temperature and supply
``model.step.pinN.*``            the supply step at pin ``N``: the jump of the slicer E clock
                                 at its data code, the data codes (those live during user
                                 words) before the step and after the rescan, words to the
                                 first move of the data code, and the residual of the clock
                                 against its place before the step
``model.eye_dump``               file of the noise-free eyes for ``budget.py``
================================ ============================================================

The scan check (E3) keeps, for each slicer, the recent runs of decisions taken at one
setting of its delay and VREF codes with settled codes. It also marks every decision
that the logic counted (``dec_use`` for its word, and the two words before, which the
PRBS check reads), and every decision that the applied noise, jitter or VREF settling
turned against the noise-free decision at the same codes. The logic does not say which
of a pin's counted words belong to which slicer's point, so a point is judged on two
sets of its slicer's decisions at the point's codes, judged at the logic's latency with
the parameters of that instant:

- every counted decision since the pin's previous point of that slicer, which is all
  the logic can have read,
- the newest 256 of them, which it must have read.

A decision is right when its noise-free decision is right and it was not turned, or
wrong and turned. A pass is a wrong verdict when the newest 256 hold a wrong decision,
and a fail is a wrong verdict when no counted decision is wrong. A point with no counted
word is judged on the last 256 decisions of the latest run at its codes. A wrong verdict
counts the steps along the point's axis from its code to the nearest code whose
noise-free verdict on the same decisions agrees with the logic.

Judged against the noise-free eye over the last 256 decisions of the latest run alone,
the synthetic tt file gave 3 steps, on a power-up point that the logic failed three VREF
steps inside the noise-free eye. The marked decisions showed that the model's own noise
had turned decisions at that point, so the logic was right. Points of a tracking scan
are spread over several idle slots, so the latest run alone also missed decisions that
the logic had read. ``model.scan_noise_decided`` counts the points whose verdict the
applied noise decided, and ``+verbose`` prints each of them.

- The logic reports a pin's latency only when the pin has trained, so the points of the
  power-up are held, with their runs of decisions, and judged when training ends. Each
  wire keeps 2^22 UIs (524,288 words) of history for them, and a point older than that
  counts as a wrong verdict of 128 steps.
- A point with the restart flag drops its scan's points so far, including itself, and
  only scans that end with the complete flag count.
- The scan width of a 2-D scan (one with VREF points) runs from the lowest to the highest
  passing delay code of its delay axis, in ps by the model's curve of that slicer. The
  power-up's 1-D coarse scan, at mid VREF on two-level drive, is checked point by point
  but gives no width.

``tools/desmo/budget.py`` takes each dumped eye (level margin of the ones above and the
zeros below the threshold against a phase shift of the slicer clock), removes 7.94
sigma of noise from the margin and 7.94 sigma of jitter from each side of the open span,
and prints the smallest width as ``model.eye_width_1e15_ui``. Gaussian tails at 1e-15
are assumed, so the width is an estimate.

Assertions
----------

Each is counted and printed as ``assert.NAME``, and the sum as ``run.assertion_hits``.
Any hit, or any failed check (``run.failed_checks``), makes the binary exit non-zero.

========================= ===================================================================
name                      hit when
========================= ===================================================================
``unsettled_use``         ``dec_use`` is high for a word holding an unsettled decision (delay code changed within 1 ns before the instant, or VREF more than 1 mV from its code's level)
``vref_unsettled_user``   a decision on a user UI sees its VREF more than 1 mV from its code's level
``delay_jump``            a pin's delay code moves by more than 64 between clk edges
``delay_clip_silent``     a trained pin's delay code sits at 0 or 127 for 4,096 words with ``fail`` low
``swap_second_half``      ``table_swap`` is high in the second half-word of a word
``decision_unknown``      a level or VREF is not a number (Verilator has no X, so unknown
                          outputs after reset are left to the Icarus reset test)
``line_bits``             a user UI on the line differs from the reference DBI encoding
``user_words_lost``       user words still unsent at the end of the long run
========================= ===================================================================

Model bench
-----------

The ``model`` command bench runs once a corner::

    build/venv/bin/python tools/corner.py model --corner tt --out build/characterisation/model

Under signoff the corner, its supply and temperature, the header, the netlist and the
run folder come from the environment and ``--corner`` is left out. The bench
characterises the corner's three points with ``tools/desmo/characterise.py`` (six
ngspice processes at once, ``--workers``), writes ``model.params`` into the run folder,
and runs the long run of the binary with ``+seed=1``. Every pin draws its noise and
jitter from generators of its own, seeded from the run's seed and the pin. The bench
stops with a non-zero exit before characterising when ``build/model/desmo_bench`` does
not exist, and whenever a deck, the binary, the eye dump or any figure fails to run or
to parse. A long run that reaches its end but fails its own checks or hits an assertion
is a result, not a stop: the bench prints ``failed_checks`` and ``assertion_hits`` with
the counts the run printed, and exits 0, so that the rows judge it. A run that stopped
in training prints ``bits`` as 0 and no ``errors``, and no figure is taken from a part of
the run that did not happen. ``--params FILE`` reuses a parameter file and skips the
characterisation, for work on the model alone.

The bench prints its figures without a prefix, and signoff adds ``model.``:

========================== ==============================================================
figure                     meaning
========================== ==============================================================
``errors``                 sum of ``model.errors_pinN``, checked against ``model.errors``
``bits``                   smallest ``model.bits_pinN``, checked against ``model.bits``
``scan_eye_width_ui``      ``model.scan_eye_width_ui``
``scan_error_steps``       ``model.scan_error_steps``
``jitter_rms_ps``          ``model.jitter_rms_ps``
``noise_rms_mv``           ``model.noise_rms_mv``
``eye_width_1e15_ui``      ``budget.py`` on the run's eye dump, with the jitter and noise
                           the run applied
``eye_width_1e15_pin``     pin of that width
``table_swaps``            table swaps over the run
``scans_complete``         complete scans over the run
``failed_checks``          ``run.failed_checks``: training not finished, a scan not
                           complete, fewer bits than asked, the logic's fail flag
``assertion_hits``         ``run.assertion_hits``, the sum of the assertions above
``characterise_cpu_s``     CPU seconds of the characterisation decks
``long_run_cpu_s``         CPU seconds of the long run
========================== ==============================================================

The log (stderr) names every table swap with its time, pins, temperature and supply,
and for each pin the supply step's strobe jump, the data codes before the step and
after the rescan, and the residual of the slicer E clock against its place before the
step. When the long run fails, the log still names what the transcript holds of these,
with every failed check and every assertion that was hit.

