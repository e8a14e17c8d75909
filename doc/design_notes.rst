Design notes
============

Each entry is a failure met while the first lane was built, with its cause
and the fix. Figures are from the schematic at the corner named.

Transmitter
-----------

* **Serialiser latches did not start.** Dynamic latches left their storage
  nodes floating once closed, and the operating point failed with "timestep
  too small". Static latches with keepers that are off while the latch is
  transparent start cleanly.
* **Serialiser too slow to simulate.** Capturing the word on ck180 and then
  retiming it took 16 latches and 154 transistors per serialiser, and its
  bench 173 to 306 CPU seconds. One flop per bit with staggered capture edges
  (d0 on ck270, d1 and d2 on ck0, d3 on ck90) needs 90 transistors. The word
  window narrows to about ±120 ps around ck180 rising.
* **Data-dependent serialiser timing.** A mux of clocked three-transistor
  stacks gave 18 ps of crossing spread at tt, half from rise and fall
  imbalance and half from charge left on the stacks' inner nodes, which
  followed the previous word's bit. An inverter and two series transmission
  gates per bit bring the spread to 0.4 ps.
* **Serialiser bench caught the previous edge.** At ss with doubled wire loads
  the output delay reached 65 ps and the edge search, opened half a UI before
  the ideal boundary, found the wrong edge. The search now opens a quarter UI
  before the buffered ck0 edge.
* **Time step.** A 10 ps maximum step stopped ngspice at the clock buffer
  input. Results at 1, 2 and 4 ps differ by under 0.2 ps, so the benches and
  the lane use 2 ps.
* **Leg sizing.** No failure. Sized from the single-fin triode resistance
  (5.4 kΩ a fin for NMOS, 7.4 kΩ for PMOS at tt), the leg is 315.5 Ω at
  0.35 V with R at 79%, pull-up and pull-down within 0.2%.

Channel
-------

* **Z0 and delay off at 4 GHz.** With the lossless values for 45 Ω and 26 ps,
  dq was 51.7 Ω and 31 ps at 4 GHz, because the skin branches add internal
  inductance and the dielectric branches add capacitance. The external L and
  the line C were lowered until dq is 45 Ω and 26 ps at 4 GHz.
* **Loose skin fit.** The first fit of the skin branches left 1 to 2% error in
  R, which moved the ladder as far from the continuous line as a missing
  dielectric branch does. Corners at 10, 30 and 200 GHz, fitted to 40 GHz,
  leave under 0.3%.

Receiver
--------

* **Strobe duty under mismatch.** An LVT receiver with a single-ended output
  inverter gave 1.36 ps of duty sigma at ss, because slow internal edges made
  the output inverter's threshold matter. SLVT devices and 4-fin input
  inverters with two cross pairs then gave 0.87 ps.
* **Cross pairs weighted one pad.** With one device at a time shifted by
  15 mV (``benches/rx_strobe_path.sp``, ss, wire 1, no other mismatch) the
  in_t inverter moved the strobe duty by 0.46 ps a device, the in_c inverter
  by 0.33 ps and the output stage by 0.24 ps. Both cross pairs act as
  latches, so a_c, which drives the output stage directly, decided most of
  every edge. They were removed. The strobe net is now driven by the 5:4
  output stage from a_c and by a 3:3 inverter from b_c, the 4:4 mirror of
  a_t, so each pad sets about half of every edge. Every input device then
  gives 0.36 to 0.39 ps and the output stage 0.17 ps, and the estimate falls
  from 0.90 to 0.81 ps of sigma. Over seeds 1 to 20
  (``tools/strobe_duty_seeds.py``, ss) the duty error at 3 sigma fell from
  4.02 to 3.28 ps at wire 1 and from 4.19 to 3.31 ps at wire 2. The receiver
  lost its hysteresis (about 60 mV of differential input before, 6 mV now, in
  a slow-ramp deck), which a strobe that toggles without pause with 15 mV/ps
  crossings does not need, and its delay at ss fell from 14.5 to 11.9 ps.
  Keeping the first cross pair restores 57 mV of hysteresis at an estimate
  of 0.85 ps; that variant was not run over the 20 seeds.
* **Differential input amplifier tried.** A self-biased complementary
  differential amplifier with tails gated by a_t, in place of the input
  inverters so that both pads set every edge, slowed a_c. The output
  inverter then gave 0.41 ps a device, the estimate grew to 1.03 ps of sigma,
  and the delay to 17.2 ps with +0.93 ps of duty at ss. Seeds 1 to 20 gave
  3.35 ps at wire 1 and 3.40 ps at wire 2, better than its estimate only
  because those seeds favour it. It was not kept.
* **Pass gate from the complement tried.** Without cross pairs, a 4+4-fin
  pass gate from a_t onto the strobe net beside a 4:3 output inverter lets
  in_c drive the output without an extra inversion. The edges at ss slowed
  from 10.3 and 9.7 ps to 12.1 and 11.2 ps, and the pads still weighed 0.47
  and 0.32 ps a device. Seeds 1 to 20 gave 3.28 ps at wire 1 and 3.42 ps at
  wire 2. It was not kept because it weakens the drive into rx_dline.
* **Systematic strobe duty.** A 3:3 output stage loaded by the clock
  generator gave −1.7 ps of duty at ss. Without mismatch the strobe net's
  duty is now +0.19, −0.03 and +0.27 ps at tt, ss and ff, and within
  +0.05 to +0.29 ps at the four crossed corners
  (``benches/rx_strobe_path.sp``). The mirror's 4:4 ratio centres it at ss.
* **Clock generator did not flip at ss.** A 2-fin cross pair against a 2-fin
  pass gate held its state. The cross pair is 1 fin, weaker than the pass
  gate.
* **Duty floor.** Four input devices at 15 mV each, with a 35 ps pad edge at
  ss, set about 0.7 ps of duty sigma even when each pad sets exactly half of
  every edge, and the output stage and the b_c path add about 0.3 ps. Every
  instance draws 15 mV regardless of its fin count, so splitting devices into
  parallel instances would only exploit that model, and it was not done.
  Seeds 1 to 20 draw about 20% above the 0.81 ps estimate, with a mean of
  −0.27 ps from mismatch alone, so the 20-seed figure stays at 3.3 ps against
  the plan's 3 ps after three attempts (``strobe_duty_ss``).
* **Slicer repeated its last decision.** A NAND latch on the StrongARM
  outputs loaded them according to the stored state, so at ±5 mV it kept the
  previous decision. A set/clear latch whose loads do not depend on the state
  replaced it.
* **Slicer offset near the ladder ends.** SLVT input pairs with 2-fin latch
  NMOS gave about 44 mV of offset sigma near 0.9 vdd. LVT pairs of both
  polarities, 4-fin latch NMOS and 3-fin tails give about 28, 17 and 25 mV at
  0.1, 0.5 and 0.9 vdd.
* **Slicer slow with doubled wire loads.** After the offset fix the decision
  took 58.3 ps at ss with wire 2. 6-fin input pairs, 4-fin tails and 6-fin
  injection devices bring it to 50.9 ps.
* **Offset estimate biased.** Reading the input at fixed times ahead of the
  nominal clock edge put 0.8 mV between the rising and falling ramps. The
  bench reads the input at the measured clock crossing.
* **DAC switch resistance.** The switch was first taken at 570 Ω (0.1 V
  across it), but in the ladder it carries 15 mV and is 520 Ω. With the legs
  corrected to 15.48 kΩ the DNL at tt fell from 0.13 to 0.001 LSB.
* **Ladder not monotonic with passives low.** At ss with rpass and cpass at
  0.8 (a crossed corner outside CI's three) the resistors shrink while the
  switches stay slow, and code 63 to 64 stepped −0.02 LSB (DNL 1.02 LSB).
  The switches are doubled (20 and 28 fins, about 260 Ω at tt) and the legs
  set to 15.74 kΩ. The same bench then gives a smallest step of 0.50 LSB
  there, at least 0.88 LSB at the other crossings, and 12.5 ns settling at
  ss. The case is kept as the ``vref_dac_step_rc_fast`` row.

* **Delay line rise and fall apart.** An NMOS switch onto a PMOS capacitor
  loaded only the lower part of the swing, and rise and fall differed by
  42 ps at ss, code 127. Each load is a transmission gate onto an NMOS and a
  PMOS capacitor.
* **Delay line range ratio.** Ideal capacitors as loads gave an ss to ff range
  ratio of 2.5, so a line long enough at ff was too long at ss for its edges
  to leave within a 1 ns hold. MOS capacitors bring the ratio to about 1.6.
* **Switch on the rail side of a MOS capacitor.** The floating node followed
  the tap and tripled the code-0 delay. The switch sits between tap and
  capacitor.
* **Too few taps.** With 8 taps the tap swing collapsed to 0.03 to 0.41 V at
  ss, code 127. The line has 16 taps.
* **Delay not additive.** With one bit a tap a loaded tap slowed the next one,
  and rise and fall moved apart by 5 ps. Bits 6, 5 and 4 load every tap and
  bits 3 to 0 single taps, half on even and half on odd taps.
* **Wire load per slot.** One 0.15 fF load on every slot net made the small
  bits weigh more per unit, and the 63 to 64 step went backwards by 14 ps at
  ss in a trial. Each slot's wire load scales with its units.
* **Floating capacitor nets.** Behind an open switch they needed gmin stepping
  and one variant's operating point failed. Each slot has a 1 GΩ leak.
* **Late code complement.** 1-fin complement inverters turned the PMOS switches
  over about 200 ps late at ss. They are sized to their switch-gate load.
* **Edge counting through a code change.** At ss the 63 to 64 change dropped
  the pulse inside the line (a 39 ps runt at tap 8), and every later edge was
  paired with the wrong strobe edge; the lane bench at ss stopped with no
  clean edge in a hold. The bench and the lane now pair each edge with its
  strobe edge by the previous code's delay.
* **Top code with doubled wire loads.** At ss with every wire load doubled
  the line swallows the strobe at code 127 (the clock generator's output
  stops), and the lane's characterisation stopped there. The lane now marks a
  code that passes no edge, never chooses it, and prints how many codes pass.
* **Pulse lost along the line at wire 2.** With 16 taps of up to 8 units, a
  tap at code 127 added about 35 ps at ss with doubled wire loads, and its
  edges took up most of the strobe's 125 ps pulse, so the pulse narrowed tap
  by tap. Above code 112 the steps went erratic (−16 to +19 ps), codes 125
  and 127 lost the strobe, and the line's bench at ss found no edge. The same
  127 units now sit on 32 taps of at most 4 units (bits 6 and 5 on every tap,
  bit 4 on every other pair, bits 3 to 0 on the rest), and a code step still
  changes each tap by one unit at most. The bench at seed 1 then passes every
  code: largest step 5.05 ps at ss and 6.27 ps at ss with wire 2, smallest
  1.97 and 2.36 ps, range 274 ps at ff and 307 ps at ff with wire 2, and rise
  against fall within 5.6 ps at ss (13.4 ps before). Code 0 costs 64 ps more
  at ss (171 ps), and the line has half as many devices again.
* **Delay-line bench hold too short.** With the longer line, the low pulse
  after the first edges of a 1 ns hold left the line after the next change at
  ss with wire 2, and its measure ran out of the run. Each code is now held
  for five strobe periods (1.25 ns), which costs the bench a quarter more
  CPU. The first hold's search started from a fixed 80 ps guess, which put
  the search window of code 0 across a pulse at ss (one failed edge and a
  −126 ps pulse). It now starts from the first edges of the run.
* **Code steps with the strobe running.** ``benches/rx_dline_live.sp`` steps
  the code across the carries 31 to 32, 63 to 64 and 95 to 96 and back with
  the 4 GHz strobe running through rx_dline, rx_ckgen and both slicers, each
  direction at five phases of the strobe period, so the edges in flight at
  the steps sit every 25 ps along the line. Every edge that can be in the
  line at a step is judged at ck_e and ck_o against the interval between the
  two codes' settled delays. At seed 1 on the line of 32 taps no pulse was
  lost at any corner, the narrowest slicer clock pulse was 83.8 ps at ss
  (75.4 ps with wire 2, 91.0 at tt, 97.8 at ff), and the worst edge error
  was 38.0 ps at ss (48.8, 30.7 and 26.8), always at 63 to 64. That is far
  more than one step, so the plan's aim of an error near one step is not
  met. Decisions are discarded while a code changes, so the bench's rows
  hold what can outlast the change: no lost pulse, which would swap the
  slicers' parity, and no clock pulse shorter than the slicer's 60 ps
  decision point. The edge error stays open (``dline_step_inflight``).
* **Capacitor history in a code step.** A load switch that opens leaves its
  capacitors at the tap's level, and they take charge from the tap when it
  closes unless the tap is back at that level. In trials of the 63 to 64
  step at ss, holds of an even number of half periods read at most 4.7 ps
  after the first step, odd ones 31 to 38 ps at every phase, and the first
  step after the operating point 37 to 41 ps. The bench holds for odd numbers
  of half periods, since the tracker's holds are not tied to the strobe. The
  first step after a long hold is covered at one phase per carry, upward
  only.
* **Sparse matrix order.** ngspice's Sparse solver chose a pivot order with
  about 30,900 fill-ins for the line at ss and ran six times slower. The line's
  benches and the lane's delay characterisation use KLU.
* **Strobe jump.** At ss, code 64, seed 1 the line alone moves 16.5 ps (5%)
  for a step from 0.665 to 0.700 V, and the strobe receiver with the clock
  generator 1.2 ps. This is more than the 12 ps the plan budgeted.
* **Duty under mismatch.** With 15 mV on every tap transistor the rise and
  fall delays drift apart by 6 to 13 ps over the codes at seed 1. The lane
  characterises both slicer clocks and picks the code that centres both.

Technique
---------

* **Direct search stalled on the two-level table.** The plan's single-entry
  coordinate search never left two-level drive on any cursor set tried. With
  two-level drive the worst opening is shared by eight patterns that differ
  only in b[n+2], b[n-3] and b[n-4], and no single entry with its complement
  reaches all eight, so no single change can raise it; with swing read as
  peak-to-peak level every candidate also tied on the last key. The solver
  now defines the table swing as the sum over all sixteen entries of the
  distance from mid-level, tries pairs of entries moved by one code each, and
  starts from the two-level table and from de-emphasis tables of 1, 2 and 3
  codes. It matches an exhaustive search over all 8^8 symmetric tables on the
  seven cursor sets of its tests.

Solver logic
------------

* **Warm re-solve left its start.** The first ds_solver moved each trial
  from the best table so far, while the reference moves every trial of a
  sweep from the sweep's start table, so warm re-solves diverged from the
  reference. An origin register now holds the sweep's start.
* **Phase order.** The order in which a table's phases are scored (the
  binding phase of the current key first, the centre first for a start)
  must not change while the table is scored. It is fixed when the table's
  first operation is loaded.
* **Floor of zero.** With a floor of zero every outer opening capped at
  zero and the compare fell through to the centre. The floor is
  (floor_num × two-level centre) >> 8 with floor_num 38, as the reference.
* **Infeasible starts.** A de-emphasis start below the two-level centre
  opening was scored in full before being rejected. The centre phase is
  now scored first.
* **Icarus.** Icarus read some function arguments otherwise than
  Verilator, and an unknown value hung its run of the solver testbench.
  Both were changed in the RTL.
* **Slack.** The 22-bit add and compare missed 1 GHz at ss by 183 ps when
  the adders were extracted as ripple adders. The paths were split with
  registers.
* **Solver inside desmo_host at 1 GHz.** Synthesised with the whole design,
  the solver missed 1 GHz by up to 74 ps (level look-up, E and F and the
  lowest signals, the key unit). The fixes that held took logic off the
  paths: the two levels are looked up in the fetch stage, E, F and the
  lowest signal are queues of two because the sides take turns, the floor
  has its own adder with its bit from a shift register, the key unit takes
  two more steps for the centre need, and the check's margin is registered
  ahead of the check. Every one of the 530 test solves gives the same table
  in the same cycles, for 205 more cells.
* **Swing in two stages.** Forming a trial's swing over two stages gave
  wrong tables on 263 of 400 random solves, because the key unit reads it
  one cycle after the table changes. The swing is the kept entries' swing
  plus the moved entries', in one stage.
* **One long path slows every path.** An eight-term sum pushed ABC's own
  delay estimate to 1.2 ns, and ABC then relaxed every other path to match
  (solver worst −395 ps). Moving a mux from in front of an adder did not
  always help either, since ABC maps a bare adder as a ripple chain when it
  sees slack.
* **Serial engine, first not kept.** One adder and one comparator time-shared
  over patterns and phases took ds_solver from 7,502 to 3,827 cells (+81 ps),
  exact on all 530 test solves, but about 200 cycles a table against 28. A
  byte's power-up then needed 1.57 million cycles at the median line against
  the 250,000 budgeted then, so the parallel engine stayed.
* **Serial engine kept.** With the budget of a 5 ms power-up the serial
  engine came back: Booth digits of the cursor on the one adder, zero digits
  and cursors skipped, about 80 cycles a scored table, exact on all 530 test
  solves. A plain registered 24-bit add missed 1 GHz by 61 ps in the flow's
  synthesis (its full-adder extraction ripples the carry), so the adder is a
  Sklansky tree with its nodes kept, and the comparator a kept tree. Alone in
  the flow's synthesis it is 4,050 cells and +73 ps at ss, against 7,193 and
  −292 ps for the parallel engine. Equivalent edits move its count by about
  ±200 cells.

Datapath logic
--------------

* **Word capture at clk2x.** gear84 captured combinational codes on clk2x
  and missed the 500 ps half-cycle by 0.68 ns at ss. The codes are now
  registered on clk first.
* **Look-up of a whole word a clock.** Eight UIs of table look-up in one clk
  cycle cost about 280 cells a pin. The look-up moved after the gear to
  clk2x, four UIs at a time.
* **Table swap inside a word.** A table written in two halves, or taken by
  the look-up while a word was half sent, gave one word with a mixed table.
  ramdac holds a second 12-bit register so that a new table takes effect at
  a word edge, and the pin bank writes all 24 table bits on one clk edge.
* **Reset tree on the clk to clk2x paths.** Resets on the clk2x flags put the
  rst_n tree on those paths (−109 ps at ss). ramdac has no reset, and the
  reset test shows that its outputs are known after reset all the same.
* **Stuck slicer passed the PRBS check.** The stateless check
  rx[j] ^ rx[j−12] ^ rx[j−14] passes a slicer stuck at zero. Seven zeros in a
  row on one slicer now count as an error, since PRBS7 has at most six.
* **Direct codes too short.** 12-bit direct codes could not send a 16-UI
  pulse for the cursor measurement. A 24-bit word is selected by a clk2x copy
  of the half-word flag.
* **Icarus and $isunknown.** Icarus 13 returned 1 from $isunknown on a
  concatenation of known values, so the reset test checks each signal on its
  own.

Control logic
-------------

* **Latency one UI off.** The alignment's latency came out one UI off. The
  logic now re-aligns at the UI centre before it takes the latency.
* **Last user word overwritten.** A test pattern overwrote the last user
  word before a slot. Test codes now go through direct registers of their
  own.
* **Test codes left on.** Codes of a point stayed on the line during user
  data after a slot ended. Every point restores the data codes on its own.
* **Decisions used before settling.** Stale verdict flags and a settle wait
  counted from the wrong event let decisions count while codes moved. The
  settle wait now starts after the restore.
* **2-D width at the wrong VREF.** Scanning the delay axis first measured the
  width at a VREF off centre. The VREF axis is scanned first.
* **Latency slip during tracking.** A one-UI slip went unseen between scans.
  Every probe checks a square pattern.
* **Repeat tolerance.** With a repeat tolerance of one step, scans restarted
  under noise that was within the model's budget. Repeats may now differ by
  two steps.
* **Delay moves over 64 codes.** A move of a UI and a quarter exceeded 64
  codes. The pin bank splits every delay move into steps of at most 64 codes
  over two words.
* **UI of more than 63 codes.** At ff the line gives about 54 codes a UI near
  code 50 and more near code 0, and seq rejected a UI over 63 codes. It now
  takes up to 100, with the quarter-UI register widened to 5 bits.
* **Final slot too short.** A full-scale VREF move leaves about 24 counted
  words in a slot, so VREF-axis points never finished and every rescan
  restarted (156 restarts). A point now ends at the slot's last counted word
  when 32 words cannot be had.
* **Lost rescan request.** A request that arrived while a scan finished was
  cleared with that scan's pins. Pins owed again during a scan stay owed.
* **VREF moved under user data.** A scan that ended after its slot wrote the
  new VREF centre with traffic running (24 hits of the model's
  vref_unsettled_user assertion in each scan-step case). The pin bank passes
  a new data code to the live codes only inside a slot, from its fourth word
  to SETTLE + 5 words before its end.
* **No re-solve during a slow drift.** A probe round that moved a pin
  re-probed at once, so the cursor refresh got few turns and no table was
  re-solved during the ramp. Giving the refresh a turn after each moving
  round was still too slow, and waiting four grants after every moving round
  let the delay_end cases fall behind. The tracker now probes again at once
  only when a pin moved the same way in two rounds running, otherwise after
  four granted slots, and after eight when the round was clean.
* **Reset fault not visible.** The first planted reset fault removed the PRBS
  generator's reset, whose bits reach no output after reset. The fault now
  removes the reset of gear84's word-phase toggle.
* **Setup at −1.33 ns.** The control share missed 1 GHz at ss by 1.33 ns.
  Registering the settle table, the VREF bound, the engine command, the
  table write and several flags, and splitting each margin-scan pass into
  four stages, brought it to −0.118 ns (``signoff/pending``).
* **Control testbench start level.** The control testbench took a VREF's
  start level from a ring slot that still held a word 512 words old, and
  counted 503 unsettled uses that the logic did not make.
* **VREF handed back without a wait.** When the cursor refresh ended, the
  pins' VREF E returned from their search codes to the data codes with no
  trial write and no start, and the tracker's next probe point counted
  words after three. The model's long run at ss stopped on 145 hits of
  unsettled_use (VREF 1.2 to 3.5 mV off its code, all nine pins at once),
  and the control testbench's track case counted 254. The pin bank now
  measures every live VREF move (bit length of the largest, both slicers,
  all pins) and the engine waits out its settling from the edge after it.
  Long runs on the ss, tt and ff characterisations of the last CI run then
  held 0 unsettled uses and 0 errors, and the delay_end case of the control
  testbench, a listed miss before, now reaches code 127 on every pin. The
  track case then still ended with pin 4's VREF O 4 codes above the
  testbench's eye centre (3 allowed). With the later timing changes below
  (a word more of wait after a measured move, a bound that may overstate a
  fall by a bit) it ends on the centre (VREF 58, eye 10 to 106) and the case
  passes; which change moved it was not isolated.
* **Slicer clocks later than the counting window.** With the delay line of
  32 taps, the slicer clocks at ss with doubled wire loads lag their UI by
  630 to 660 ps at the trained codes at the hot end. The last instants of a
  word then fall after the codes of the word two on take effect (half a word
  before its clk edge), and the model's long run there counted 169 unsettled
  uses, all on the last decision of a word in byte-wide probe points. The
  probe now counts a word only when the point's codes were live and settled
  over four words rather than three, which covers lags up to 1.6 ns, and the
  same long run then held 0 assertion hits and 0 errors. The line before
  lagged about 57 ps less, which still put code 127 past the three-word
  window. On the new line at ss with wire 1 the three-word window gave 16
  unsettled uses, and the four-word window none.
* **Table swaps left to chance.** With the four-word window the logic
  bench's ``table_swaps`` case failed at seed 1: a 2-D rescan of pin 6 held
  the tracker from 295 µs on, and no table was swapped in the ramp or after
  the step. The case is marginal either way. At seed 1 the logic before
  swapped at 304.9 µs, 4 µs before the ramp's end, and at seeds 2 to 5 the
  case passed on two with the logic before and on two with the logic after.
  It runs as a listed miss of the bench (``logic_table_swaps`` in
  ``signoff/pending``) until tracking re-solves within its ramp whatever the
  rescans. The control testbench's ``track`` case, which passed after the
  VREF-return fix above, now ends with the VREFs of pins 2, 4 and 6 5 to 7
  codes above its eye centre (3 allowed), and is a listed miss again
  (``control_track``). Neither was traced further.
* **Move measure on the critical path.** The first move measure (two
  subtractors a slicer, OR, bit length, all before one flop) missed 1 GHz
  at ss by 119 to 137 ps, and forming the bit length after a flop put the
  wait at −0.21 ns. The measure now takes one subtractor a slicer (a fall is
  bounded by the bit length of its complement plus one), registers the OR
  of the moves and then the bit length, and the engine counts no word from
  the move until the wait it needs is loaded, a word later than before.
  Passing the measured move through the engine's need as a fourth cause
  cost one word more a move, and the logic bench's table_swaps case then
  saw no re-solve in the ramp or after the step. The measured move now
  loads the wait itself, and the case passes again.
* **Searcher trial in one cycle.** margin_scan chose a trial's side, its
  two searchers and the step out from the ring entry, and summed the codes,
  in one cycle (−80 ps at ss). The choice is now made the cycle before, the
  one-code bracket check moved a stage earlier and is registered, and the
  scan runs exactly the cycles it ran before (+52 ps worst). A variant that
  read the pin's width a cycle early on every pass lengthened power-up by
  4.8% and shifted the scans enough to change two testbench verdicts, so it
  was dropped.
* **Logic loops in margin_scan.** yosys found 337 loops through the
  block-local temporaries of margin_scan's two combinational blocks (the
  searcher index, the stepped code, the probe code), which were set only on
  some paths, so synthesis kept their old values. Each temporary is now set
  at the top of its block; make synth reports no loop.
* **One mode flop for every live code.** The live mode was a single flop
  that fanned out to all 189 live code bits through five buffers (300 ps at
  ss), which put the VREF bound at −0.086 ns and the live delay codes at
  −0.077 ns. Each pin now registers its own selects from the engine's
  applying pins and the unregistered mode, and the bound reads the trial
  codes with a single probe-mode flop.
* **Late bit in the table look-up.** The newest transition of a half-word's
  last UI comes from the gear's register, and decoding it missed 2 GHz by
  7 to 26 ps. Both halves of the table are now read ahead, the transitions
  of the other UIs are registered a cycle early, and the late one only
  selects (+31 ps).
* **Adders as ripple carries.** make synth mapped adders with its own ABC
  script as ripple chains (the floor accumulator of ds_solver at −0.225 ns).
  It then mapped them to Kogge-Stone carries (−0.086 ns worst, 36,154 cells),
  but the kit's flow extracts full adders after that mapping and rebuilds
  every carry as a ripple of FAx1 cells, so that script's timing was not the
  flow's. make synth now runs the flow's own synthesis.
* **Rescan centre put at code 0 at ff.** On the 32-tap line the model's long
  run at ff (seed 1) trained the pins at delay codes 36 and 37, where the
  line's steps are finest (1.5 ps against 2.4 ps near code 64). The ramp to
  95 C and the supply step took them to codes 24 to 27, where the PRBS eye
  reached past code 0. In tracking an edge at a range end put the centre at
  the range end itself and held the pin, so eight pins went to code 0, the
  logic raised fail 0xD4 and 183 bits were wrong (24 delay_clip_silent
  hits). A clipped edge in tracking now puts the centre half the last width
  in from the other edge, as at power-up, and only a centre held at a range
  end fails and holds the pin. The same run then ended with no error and
  the pins at codes 24 to 27 (model, parameters of that run reused).
* **Scan restarts under noise at ss.** The same long run at ss did not
  complete the rescan asked for at the hot end within its 1,000,000 words:
  pin 0's 2-D rescan restarted three times, each time on a repeat of a VREF
  edge of slicer O whose verdict the model showed decided by noise (13
  restarts against 28 complete scans over the run). A repeat two codes from
  a bracket is 8.4 mV on the ss ladder, under three sigma of the 3.1 mV
  noise. Repeats three codes from the bracket removed every restart at ss,
  but the logic bench's scan_step_middle case then failed: with the supply
  stepped halfway through a scan, no repeat disagreed and a point three
  steps from the model's eye stood. Repeats are back at two codes, and a
  repeat that disagrees is now taken once more before it restarts the scan,
  so noise must turn it twice while a moved eye turns it every time. The
  long runs on parameters characterised from the present circuits (seed 1)
  then completed every scan at tt, ss, ff and ss with doubled wire loads,
  with 0 to 2 restarts, and the logic bench passed scan_step_middle again.
  The track case of tests/test_control.py passed with repeats three codes
  out and failed again with the retry (pins 4 and 6 ended 5 to 6 codes of
  VREF above the bench's eye centre, 3 allowed). With the shared engine, which
  re-centres and rescans one pin at a time, it passes again.
* **Rescans held by the lowest pins.** With one margin scan for the byte,
  a rescan first went to the lowest pin that owed one. In the logic bench's
  scan_step_middle case (model, tests/cases/model_tt.params, seed 1) every
  table swap owed its pin a rescan, and the five rescans from 198 to 2,173 us
  went to pins 0, 0, 1, 0 and 1 while pins 2 to 8 waited. Rescans now
  take the pins in turn from the last one scanned, and the case completes
  the rescan of the byte.
* **A requested rescan of the byte took 3.6 ms.** With the engine shared,
  the nine pins' rescans follow one another. A PRBS point needs about three
  64-word slots, a requested rescan took turns point by point with the
  refresh, and a probe round comes every eight grants, so the short_slots
  case took 3,626,050 words against the plan's estimate of about 2 ms, and
  the bench's scan waits (1,000,000 words) ran out. A requested rescan now
  runs ahead of the refresh until every pin is rescanned, and the same case
  took 1,310,530 words (model, tt file, seed 1). The scan waits are 8,000,000
  words and the training wait 6,000,000 words, from the 5 ms power-up.
* **Busy long after a pin failed.** The dead_slicer case waited 200,000
  words for STATUS busy to clear after pin 3 failed its alignment. With the
  serial solver the five pins after it take longer than that, and the wait
  is now the power-up budget of 5,000,000 words.
* **Ripple adders in the flow's synthesis.** The flow's adder mapping turns
  every carry chain into FAx1 and HAxp5 cells, and at ss a 7-bit ripple takes
  about 0.6 ns. The first make synth on the shared engine missed 1 GHz by
  0.485 ns in seq's UI figures (a subtract, an add, a compare and a mux in one
  cycle), and the 20-bit training timer, the 24-bit solve counter, the
  probe's VREF bound and settling tables, the margin scan's bracket compares
  and first step, the rails of the solver's levels and the pin bank's delay
  selects missed by 17 to 136 ps. The UI figures now take one add a cycle
  over five cycles before UI_FIX acts, the counters are split 12 + 8 and
  12 + 12 bits with the high part stepped on the low part's wrap, the bound
  uses one subtractor on the unit pin's data code, two codes are compared for
  adjacency without a carry, the settling tables take two stages, the levels
  are registered, and each pin's delay selects are one-hot with its own
  applying bit, because synthesis had merged the mode bits of all nine pins
  into one flop with a fan-out of 63. The register port's writes to the pin
  bank are registered, and in the solver the adder's sum takes the last mux
  before R. Between near-equal netlists ABC moved the worst slack from
  −0.053 to +0.015 ns in these runs; make synth on the sources committed
  gave +0.002 ns, the worst path a clk2x table look-up of ramdac.
* **Cells of desmo_host.** The plan's budget is 18,000 cells in the flow's
  synthesis. The parallel logic was 39,242 (flow, as landed). Sharing the
  engine (margin_scan and cursor_est holding one pin, one set of trial codes
  in the pin bank, the probe's bound on one pin, the serial solver) gave
  29,606 cells and 4,439 flops in make synth. The earlier attempts on the
  control share and the solver are above and in Solver logic. What is left
  is mostly per pin: the pin bank (about 7,800 cells in a hierarchical run of
  the flow's synthesis) keeps data, shown and live codes, probe targets and
  VREF move measures for nine pins, and the data paths take about 4,600.
  ``logic_cells`` stays in ``signoff/pending``.

Model
-----

* **Class handles per decision.** The first model reached every pin's
  records through object handles at each decision and ran about four times
  slower in Verilator. The per-UI state is now held in static arrays.
* **Reset release on a clock edge.** Releasing rst_n on a clk edge raced the
  logic's first word, and half a word went out with reset values. The bench
  releases reset 100 ps after a clk edge.
* **Scan check against a noise-free eye.** The check compared each noisy
  verdict with the noise-free eye over the last 256 decisions and reported
  3 steps on a synthetic typical file: the logic failed a point 3 VREF steps
  inside the noise-free eye because the model's own noise had flipped
  decisions there, and tracking points spread over several idle slots fell
  outside that window. The model now marks decisions flipped by noise,
  jitter or VREF settling, and the decisions the logic counted. A pass is
  wrong if its newest 256 counted decisions hold a wrong one, and a fail is
  wrong if none of its counted decisions is. The check then gives 1 step at
  ss and tt.
* **Eye dump at a probe code.** The eye dump and the step log took the live
  delay code, which during tracking can be a probe code, and pin 0's end eye
  at ss came out 64 ps off centre. Both now take the codes of the latest user
  word.
* **Applied jitter just under its floor.** With the generators set to
  exactly 1.5 ps and 3 mV, the rms of what a long run applied came out at
  1.4999 ps and 2.9998 mV. They are set to 1.55 ps and 3.1 mV.
* **DAC settle from an absolute level.** The DAC kept the absolute level it
  started from, so a supply step soon after a code change would have shown a
  false unsettled VREF. It now keeps the distance from the code's level.

Slicer offset bench
-------------------

* **First decision after the operating point.** The slicer's first decision
  after the operating point was wrong on some seeds, because its latch
  starts in either state. The bench drops the lead clock's decision.
* **Time step.** A 4 ps maximum step moved the trip points by up to 6 mV, so
  the trim decks run at 2 ps; a deck that stops with "timestep too small" is
  run again at 1.5 ps and then 1 ps, and only that error is retried.
* **Tie in the majority.** Two ones in four decisions must clear the trial
  bit, as the logic's cursor_est does, or the search walks one code high on
  a noisy trip.

Characterisation
----------------

* **Offset decks at 0 °C found no operating point.** Gmin stepping, source
  stepping and optran all failed at tt 0 °C, with a keeper's drain node
  singular. The offset decks now carry rshunt = 1e12, and all three tt 0 °C
  decks finish; the offsets at 25 °C are unchanged on every slicer.
* **First clock edge off its curve.** In the ff lane the first slicer E
  clock edge came 0.95 UI off the characterised curve, so the compare
  failed. Edges are read from 1 ns after START.
* **Delay line drops the strobe at wire 2.** At ss with doubled wire loads
  the lane seed passes no clean edge at codes 120 and 127, and pin 5's seed
  none at code 112. The nearest passing code's offset stands in, and the
  lane prints how many pin clock codes passed (46 of 48 there). The line of
  32 taps (Receiver) passes every code there.
* **Characterisation CPU.** One point at tt took 853 CPU-s. The strobe and
  pin decks now run at a 2 ps maximum step (clock curve +0.34 to +1.16 ps,
  under half a code), the VREF DACs in the clock decks are replaced by their
  output resistance and decap (delays within 1e-5 ps), and the transmit deck
  skips gmin stepping (waveforms identical). One point now takes 527 CPU-s.
  A 4 ps transmit step moved the steps' edges by up to 21 mV and a 3 ps lane
  step moved dq edges by up to 34 mV, so neither was taken.

Lane bench
----------

* **Ideal supplies under the lane.** The lane deck fed vdd_tx and vdd_rx
  straight from ideal sources, so the driver's current swings could not
  reach the strobe path, which moves 0.47 ps/mV. Each bench source now
  reaches its slice pin through 0.1 Ω and 100 pH, a slice's share of the
  microbumps and of the interposer and package planes, the same at every
  corner. The slice holds 500 pF of decap on vdd_tx and 100 pF on vdd_rx,
  scaled by cpass. Energy is still taken at the bench sources, so the
  package's loss counts. ``tools/corner.py lane --supply ideal`` runs the
  same lane on ideal sources for comparison.
* **Decap against the package's resonance.** With two-level drive the
  transmitter draws 1.6 to 28.6 mA at tt and up to 39 mA at ff. With 100 pF
  on vdd_tx (120 pF at ss) the resonance sat at 1.45 GHz with Q 9, and a lane
  transient at ss (codes 51, 66, 66, seed 1) drooped 7.4 mV. 300 pF gave
  1.75 mV at ss, but 3.59 mV at tt and 4.8 mV at ff (codes 64, 64, 64). A
  linear estimate, each corner's load current through the package and the
  decap, came within 5% of those transients. On it 500 pF keeps the droop
  within 0.5% of vdd at every corner: 1.64 and 1.83 mV in the ss and tt
  lanes, about 3.4 mV estimated at ff. With the damped package below, the
  lanes of ``make wire2`` drooped 1.43, 1.93 and 2.43 mV at ss, tt and ff.
  The receiver draws 0.33 mA, and 100 pF leaves 0.06 to 0.11 mV on vdd_rx.
* **Operating point with the package.** At tt on the delay line of 32 taps
  (codes 68, 66, 66) source stepping left the line's floating capacitor
  nodes singular, as it does with ideal supplies, where optran then finds
  the point. With the package's inductors in series optran stopped at its
  first step ("timestep too small", node vdd_tx_bump). The lane deck now
  carries rshunt = 1e12, as the offset decks do, and optran found the point
  there. The ss figures did not change in the fourth digit. With the strobe
  receiver without cross pairs the tt, ff and ff wire-2 lanes of ``make
  wire2`` stopped there again, with KLU and with Sparse. A resistor of 1 Ω
  across each package inductor, the planes' loss that takes over above
  1.6 GHz, lets optran find the point at tt and ff; 5 Ω did not. The package
  is now 0.1 Ω and 100 pH with 1 Ω across the inductor, which lowers the
  resonance's Q from 4.5 to about 1.5. The tt and ff lanes of ``make wire2``
  then ran, and so did tt with doubled wire loads; ff with doubled wire loads
  (codes 80, 66, 66) still stopped at the operating point with KLU and with
  Sparse, on the delay line's MOS-capacitor nodes (``review_f5``).
* **KLU lost the operating point at tt.** With the strobe receiver without
  cross pairs, the tt lane trained to codes 69, 67 and 67 on two-level drive
  (``make wire2``), and its deck stopped at the operating point even with
  rshunt: source stepping left the delay line's MOS capacitor nodes
  singular, and the transient operating point stopped at its first step
  ("timestep too small", node vdd_tx_bump). The same deck with Sparse found
  the point and ran in 562 CPU-s. The lane now runs its deck once more with
  Sparse when KLU finds no operating point, and any other stop fails it. The
  defined start of those capacitor nodes is still to be built.
* **Start-up ring.** The package starts at the operating point's current
  and rings when the clocks start: 3.1 mV at vdd_tx at ss and 3.6 mV at tt,
  0.7 ns after the first clock edge, decaying with 2L/R = 2 ns. Droop and
  jitter are read over the compared window only, which starts 5.3 ns in.
* **Strobe-path jitter.** The lane prints the spread of each slicer clock's
  edges about its characterised curve over the compared window,
  peak-to-peak and rms about the clock's own mean, the worst of the two
  slicers. At ss it is 3.60 and 0.90 ps with the network and 3.63 and
  0.91 ps on ideal supplies. The network adds nothing there that the lane
  resolves, so the spread comes from elsewhere.
* **Strobe coupling in the pulse responses.** dq sits beside dqs_t, and the
  running strobe puts a steady ±22 mV pattern on the idle line at tt, which
  the first pulse extraction took as part of every cursor. The bench now
  averages the idle line over each phase of the strobe period and subtracts
  that pattern before it takes the pulses; each slicer's VREF includes the
  pattern at its own sampling phase.
* **Operating point with KLU.** An early lane deck at ff stopped at its
  first clock edge ("timestep too small", node ck0) with KLU and ran with
  Sparse, so the slice decks stayed on Sparse. On the present circuits the
  pulse and lane decks run at tt, ss and ff with KLU, their waveforms agree
  with Sparse's within 0.4 mV after the first nanosecond (the slicers' SR
  latches start in either state), and the lane deck takes about 10% less
  CPU. Every lane deck now uses KLU.
* **Sampling phase.** Taking the centre at the tallest two-level opening put
  it 91 ps into a UI whose eye is open from −3 to 115 ps at ss, so the late
  phase sat on the crossing and the solver kept two-level drive. The centre
  is now the middle of the open span, as the margin scan would find it, and
  the table is solved again if the solved eye's centre moves by more than
  two delay steps.
* **Strobe path measured with a bench source.** The delay characterisation
  drives the strobe path from bench sources, whose edges differ from the
  line's. The pulse deck measures the same path in the slice at code 64, and
  the difference (under 3 ps at every corner) moves every code's delay.
* **No operating point at ff with the shared engine's codes.** With the
  shared engine the logic trained the ff lane to delay 37 (36 before), VREF
  64 and 68, two-level drive, and the lane deck stopped at its operating
  point with KLU and with Sparse: the pivot failed on the internal drain
  node of the delay line's PMOS load capacitors (ncap_p, drain, source and
  bulk on vdd_rx), and the transient ended at its first point on the supply
  network's nodes. The same deck at codes 0, 38 and 64 stopped too, and only
  36 found its point, by the transient operating point. Larger rshunt (1 GΩ)
  and gmin, gear integration, supply ramps in optran and longer optran runs
  did not help (each tried on the CI run's deck, OP only). The Sparse retry
  had not run either: ngspice exits 1 when the point fails and no vector is
  written, and the retry looked for the failure in the message only. The
  bench now reads the log the message names, and as its last attempt starts
  the deck from zero state (``uic``), every node at 0 V with the supplies
  applied at time zero; the slice then has its startup and lead, 4 ns,
  before the preamble, whose errors must be zero. The operating-point sweep
  over every crossing and code is still to be built (``review_f5``).

CI
--

* **Lane failed at its first deck.** CI on a clean clone failed after 43
  minutes with the spec check failed, and the part of its output on record
  does not name the item. A whole ``signoff run`` here then stopped the tt
  lane at once: ngspice knew no bsimcmg_va model. The lane starts its delay
  and pulse decks in two threads in one folder, and each rewrote
  ``.spiceinit`` just as the other's ngspice read it. The file is now written
  aside and renamed into place, a test runs eight decks at once in one
  folder, and an unknown model type fails a run.
* **Lane time-out.** In the run before that, which ended OPEN in 31 minutes,
  the ff lane took 33 minutes of its 40-minute allowance with ten
  simulations sharing 8 cores, so a slower CI host can cross it. The lane's
  allowance is now 60 minutes, and every lane deck uses KLU.
* **Solver testbench build folder.** The first clean-clone CI run with the
  logic stopped in pytest after six minutes: Verilator could not write the
  solver testbench into ``build/solver_rtl/obj``, which existed in the work
  tree but not in a fresh clone. The test now makes the folder first.
* **Larger time step.** A 3.5 ps or 5 ps maximum step would cut the lane's
  CPU, but the pulse and delay decks at ff then stopped with "timestep too
  small" inside the first 5 ns. The decks keep 2 ps.
* **CI time, bench order.** CI took 53.1 min on a clean clone, and the three
  model benches, the longest, started 13 to 21 min into signoff and ended it.
  Listing them first in signoff/desmo.toml changed nothing: signoff starts
  its benches in the order of the specification's rows, so the lanes and
  delay lines still went first. The configuration keeps its old order.
* **CI time, tests beside signoff.** make test now runs the unit tests and
  the block benches beside signoff rather than before it. CI took 48.9 min
  wall (326 CPU-min, up from 308 because more runs share the cores), the
  unit tests 12.3 min instead of 5.3, and the delay lines 15.5 to 17 min
  instead of 12.5. The figures of every row were the same. The 40-minute
  aim is still missed (``ci_time``).
* **Model long runs failed in CI.** With the delay line of 32 taps, the
  four-word count window and the new strobe receiver, CI on a clean clone
  failed after 61.5 min on the model rows: 183 errors and 24 assertion hits
  at ff, one failed check at ss. The causes and fixes are in Control logic
  (rescan centre put at code 0 at ff, scan restarts under noise at ss).
* **Stale fault patch.** The next clean-clone run (d0c2a3d) took 59.8 min
  and stopped on the faults check: the logic fault's patch no longer applied
  to the changed margin_scan.sv. It was made again from the present file.
* **CI time, model bench with six processes.** In that run signoff, which
  runs eight benches at a time, started the four model benches 20 to 29 min
  in, after the lanes and delay lines, and the model-moving fault's model
  bench then ran alone for 12 min with three ngspice processes. With six
  (three points' transmit, strobe and pin decks side by side) CI on a clean
  clone took 50.7 min wall and 375 CPU-min (bd10f02), the faults 5.6 min,
  with every figure the same. The 40-minute aim is still missed
  (``ci_time``). The next clean-clone run (8111f83, one RTL commit that
  keeps behaviour) took 33.1 min and 240 CPU-min with every figure the same
  and each deck's CPU about half, so the host's speed varies by more than
  this change moved CI.
* **CI with the shared engine.** The clean-clone run of df592d3 took 40.9 min
  and 293 CPU-min and failed on the ff lane's operating point (Lane bench,
  above), every other row as before. With the zero-state start the run of
  3cdc777 took 40.3 min and 287 CPU-min: the model's long runs grew from 66
  to 85 s to 180 to 213 s with the byte's rescans in turn, the logic bench to
  1,198 CPU-s with the new cases and the serial solves, and the
  characterisations ran faster than in the runs before.
