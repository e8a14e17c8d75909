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
  the output inverter's threshold matter. SLVT devices, 4-fin input
  inverters and a second cross pair at the output give 0.87 ps.
* **Systematic strobe duty.** A 3:3 output stage loaded by the clock
  generator gave −1.7 ps of duty at ss. A 5:4 output stage with 6:4 input
  inverters keeps it within ±0.4 ps at every corner.
* **Clock generator did not flip at ss.** A 2-fin cross pair against a 2-fin
  pass gate held its state. The cross pair is 1 fin, weaker than the pass
  gate.
* **Duty floor.** Four input devices at 15 mV each with a 35 ps pad edge at ss
  set about 0.8 ps of duty sigma whatever the sizing, because every instance
  draws 15 mV regardless of its fin count. Splitting devices into parallel
  instances would only exploit that model, so it was not done. The 20-seed
  run gives 4.0 ps at 3 sigma at ss for the strobe receiver, against the
  plan's 3 ps (2.7 ps at tt); the sensitivity estimate is 2.7 ps.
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
  The line itself still has to pass every code at wire 2.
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

Lane bench
----------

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
* **Larger time step.** A 3.5 ps or 5 ps maximum step would cut the lane's
  CPU, but the pulse and delay decks at ff then stopped with "timestep too
  small" inside the first 5 ns. The decks keep 2 ps.
