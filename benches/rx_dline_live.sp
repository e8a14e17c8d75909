rx_dline_live testbench: delay code stepped across its carries with the strobe running
.include spice/rx_dline.sp
.include spice/rx_ckgen.sp
.include spice/rx_slicer.sp

* SCHEDULE
* Each carry is its own transient from an operating point at the lower code. The code steps up
* at tfirst, holds the upper code for tlong, then steps down and up every hold until each
* direction has been made at every phase. A hold is an odd number of half periods plus
* 125 ps/phases, so each direction's steps are spread evenly over the period. With rising and
* falling edges 125 ps apart, the edges in flight at the steps sit every 25 ps along the line,
* about one code edge at ss (18 to 24 ps at d6).
* The half periods are odd because a switch that opens leaves its capacitors at the tap's level,
* and an even count brings the tap back to that level when the switch closes, which hides the
* charge the taps take. The first step finds the capacitors at their leakage level instead.
.param lower=31 ; carry from lower to lower + 1
.param phases=5
.param halves={lower < 48 ? 3 : 5} ; odd, covers the upper code's delay at ss, wire 2
.param hold={125p*halves + 125p/phases}
.param tfirst={525p + hold} ; strobe pulse 2 has left the line
.param tlong={hold + 500p} ; settled reference of the upper code
.param tlast={tfirst + tlong + (2*phases - 2)*hold}
.param tstop={250p*ceil((tlast + hold + 100p)/250p) + 40p} ; 40 ps past a whole period
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
.csparam supply={vdd}
.csparam hold={hold}
.csparam tfirst={tfirst}
.csparam tlong={tlong}
.csparam tlast={tlast}
.csparam tstop={tstop}

* SUPPLY
vrx vdd_rx 0 {vdd}

* STROBE
* 4 GHz, crossings at 100 ps and 225 ps after every whole 250 ps
vstb stb 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
rstb stb in {200*rpass}

* CODE
* The first pulse is the long hold of the upper code, the train the remaining changes.
vd0 c0_first 0 pulse({vdd*bit(lower, 0)} {vdd*bit(lower + 1, 0)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd1 c1_first 0 pulse({vdd*bit(lower, 1)} {vdd*bit(lower + 1, 1)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd2 c2_first 0 pulse({vdd*bit(lower, 2)} {vdd*bit(lower + 1, 2)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd3 c3_first 0 pulse({vdd*bit(lower, 3)} {vdd*bit(lower + 1, 3)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd4 c4_first 0 pulse({vdd*bit(lower, 4)} {vdd*bit(lower + 1, 4)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd5 c5_first 0 pulse({vdd*bit(lower, 5)} {vdd*bit(lower + 1, 5)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd6 c6_first 0 pulse({vdd*bit(lower, 6)} {vdd*bit(lower + 1, 6)} {tfirst - 10p} 20p 20p {tlong - 20p} {2*tlong} 1)
vd0_train c0 c0_first pulse(0 {vdd*(bit(lower + 1, 0) - bit(lower, 0))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd1_train c1 c1_first pulse(0 {vdd*(bit(lower + 1, 1) - bit(lower, 1))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd2_train c2 c2_first pulse(0 {vdd*(bit(lower + 1, 2) - bit(lower, 2))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd3_train c3 c3_first pulse(0 {vdd*(bit(lower + 1, 3) - bit(lower, 3))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd4_train c4 c4_first pulse(0 {vdd*(bit(lower + 1, 4) - bit(lower, 4))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd5_train c5 c5_first pulse(0 {vdd*(bit(lower + 1, 5) - bit(lower, 5))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
vd6_train c6 c6_first pulse(0 {vdd*(bit(lower + 1, 6) - bit(lower, 6))} {tfirst + tlong + hold - 10p} 20p 20p {hold - 20p} {2*hold} {phases - 1})
rd0 c0 d0 {1k*rpass}
rd1 c1 d1 {1k*rpass}
rd2 c2 d2 {1k*rpass}
rd3 c3 d3 {1k*rpass}
rd4 c4 d4 {1k*rpass}
rd5 c5 d5 {1k*rpass}
rd6 c6 d6 {1k*rpass}

* LINE AND CLOCK GENERATOR
xdline in dly d0 d1 d2 d3 d4 d5 d6 vdd_rx 0 rx_dline
xckgen dly ck_e ck_o vdd_rx 0 rx_ckgen

* SLICERS
vdq dq_source 0 {0.5*vdd + 20m}
rdq dq_source dq {45*rpass} ; line impedance
vref ref_source 0 {0.5*vdd}
rref_e ref_source ref_e {6.45k*rpass} ; rx_vref_dac output impedance
rref_o ref_source ref_o {6.45k*rpass}
cref_e ref_e 0 {200f*cpass} ; rx_vref_dac decap
cref_o ref_o 0 {200f*cpass}
xslicer_e dq ref_e ck_e q_e qb_e vdd_rx 0 rx_slicer
xslicer_o dq ref_o ck_o q_o qb_o vdd_rx 0 rx_slicer
cq_e q_e 0 {1f*cpass} ; decision flop and wire
cqb_e qb_e 0 {1f*cpass}
cq_o q_o 0 {1f*cpass}
cqb_o qb_o 0 {1f*cpass}

* WIRE LOADS
cw_in in 0 {0.15f*wire*cpass}
cw_dly dly 0 {0.15f*wire*cpass}
cw_ck_e ck_e 0 {0.15f*wire*cpass}
cw_ck_o ck_o 0 {0.15f*wire*cpass}
cw_ref_e ref_e 0 {0.15f*wire*cpass}
cw_ref_o ref_o 0 {0.15f*wire*cpass}

* KLU as in the rx_dline bench, whose Sparse pivot order ran six times longer at ss
.options klu

.control
set error_max = 0
set pulse_min = 1e6
set dropped = 0
set failed = 0
set carries = 0

foreach lower 31 63 95
  alterparam lower=$lower
  reset
  tran 2p $&tstop 0 2p
  let vmid = 0.5*supply
  let upper = $lower + 1
  set upper = "$&upper"
  let tend = time[length(time) - 1]
  let fails = 0
  let usable = 1
  if tend < tstop - 1p
    let fails = fails + 1
    let usable = 0
  end

  * CROSSINGS
  * Counted from the waveform first, so every measure below has an edge to find. A measure
  * that still fails keeps its old value, and the -1 it starts from is counted.
  foreach node in ck_e ck_o
    let above = v($node) gt vmid
    let points = length(above)
    let change = above[1,points - 1] - above[0,points - 2]
    let count_rise = floor(mean(change gt 0)*(points - 1) + 0.5)
    let count_fall = floor(mean(change lt 0)*(points - 1) + 0.5)
    foreach edge rise fall
      let count = count_$edge
      let times = vector(max(count, 1))*0 - 1
      let k = 0
      while k < count
        let index = k + 1
        let found = -1
        meas tran found when v($node)=$&vmid $edge=$&index > /dev/null
        if found < 0
          let fails = fails + 1
          let usable = 0
        end
        let times[k] = found
        let k = k + 1
      end
      let {$edge}_$node = times
    end
  end

  * STROBE EDGES
  * Pulse k rises at rise_in[k] and falls at fall_in[k]. The run ends 40 ps past a whole
  * period, so it holds exactly as many rising as falling edges.
  let cycles = floor((tstop - 40p)/250p + 0.5)
  if length(rise_in) ne cycles | length(fall_in) ne cycles
    let fails = fails + 1
    let usable = 0
  end
  if length(rise_ck_e) < 4 | length(fall_ck_e) < 4 | length(rise_ck_o) < 4 | length(fall_ck_o) < 4
    let fails = fails + 1
    let usable = 0
  end

  if usable
    * LOWER CODE
    * From the operating point the outputs start low (ck_e) and high (ck_o), so the k-th edges
    * pair by count. Pulse 2 is the reference and pulse 1 must agree with it.
    let input0 = rise_in
    let input1 = rise_in
    let input2 = fall_in
    let input3 = fall_in
    let output0 = rise_ck_e
    let output1 = fall_ck_o
    let output2 = fall_ck_e
    let output3 = rise_ck_o
    let lower_delays = vector(4)
    let first_delays = vector(4)
    foreach kind 0 1 2 3
      let lower_delays[$kind] = output{$kind}[1] - input{$kind}[1]
      let first_delays[$kind] = output{$kind}[0] - input{$kind}[0]
    end
    if vecmax(abs(first_delays - lower_delays)) > 20p | vecmax(lower_delays) - vecmin(lower_delays) > 100p
      let fails = fails + 1
      let usable = 0
    end
  end

  if usable
    * UPPER CODE
    * The first pulse that enters 100 ps after the step, its edges found within half a period
    * of the lower code's delays. Each must leave before the step back down.
    let first = floor(mean(rise_in le (tfirst + 100p))*cycles + 0.5)
    let upper_delays = lower_delays
    foreach kind 0 1 2 3
      let start = input{$kind}[first]
      let offset = output{$kind} - start - lower_delays[$kind]
      let near = abs(offset) lt 125p
      let hits = floor(mean(near)*length(near) + 0.5)
      let upper_delays[$kind] = lower_delays[$kind] + mean(offset*near)*length(near)
      if hits ne 1 | start + upper_delays[$kind] > tfirst + tlong
        let fails = fails + 1
        let usable = 0
      end
    end
  end

  if usable
    * An edge that enters as one step settles must leave before the next, so the line must be
    * shorter than a hold by a code edge.
    if vecmax(upper_delays) + 25p > hold | vecmax(lower_delays) + 25p > hold
      let fails = fails + 1
    end

    * EDGES IN FLIGHT
    * Every edge that can be in the line at a step, from one hold before the first step to the
    * settle after the last. An edge is judged against the interval between the two codes'
    * delays, and one with no output edge within half a period of that interval was dropped.
    let low = lower_delays
    let high = lower_delays
    foreach kind 0 1 2 3
      let low[$kind] = min(lower_delays[$kind], upper_delays[$kind])
      let high[$kind] = max(lower_delays[$kind], upper_delays[$kind])
    end
    let window_start = tfirst - hold - 125p
    let window_end = tlast + 100p
    let error = 0
    let lost = 0
    let pulse = floor(mean(fall_in lt window_start)*cycles + 0.5)
    let last = floor(mean(rise_in le window_end)*cycles + 0.5)
    while pulse < last
      let missing = 0
      foreach kind 0 1 2 3
        let start = input{$kind}[pulse]
        if start ge window_start & start le window_end
          let delay = output{$kind} - start
          let outside = (low[$kind] - delay)*(delay lt low[$kind]) + (delay - high[$kind])*(delay gt high[$kind])
          let nearest = vecmin(outside)
          if nearest ge 125p
            let missing = 1
          else
            let error = max(error, nearest)
          end
        end
      end
      let lost = lost + missing
      let pulse = pulse + 1
    end

    * CLOCK PULSES
    let narrowest = 1
    foreach node ck_e ck_o
      let rises = rise_$node
      let falls = fall_$node
      let count = min(length(rises), length(falls))
      if rises[0] < falls[0]
        let widths = falls[0,count - 1] - rises[0,count - 1]
        let gaps = rises[1,count - 1] - falls[0,count - 2]
      else
        let gaps = rises[0,count - 1] - falls[0,count - 1]
        let widths = falls[1,count - 1] - rises[0,count - 2]
      end
      let narrowest = min(narrowest, min(vecmin(widths), vecmin(gaps)))
    end

    * FIGURES OF THE CARRY
    let lower_ps = 1e12*mean(lower_delays)
    let upper_ps = 1e12*mean(upper_delays)
    let error_ps = 1e12*error
    echo "delay_code{$lower}_ps = $&lower_ps"
    echo "delay_code{$upper}_ps = $&upper_ps"
    echo "inflight_error_{$upper}_ps = $&error_ps"
    echo "dropped_pulses_{$upper} = $&lost"
    let worst = max($error_max, error_ps)
    set error_max = "$&worst"
    let narrowest_ps = min($pulse_min, 1e12*narrowest)
    set pulse_min = "$&narrowest_ps"
    let lost_total = $dropped + lost
    set dropped = "$&lost_total"
    let measured = $carries + 1
    set carries = "$&measured"
  end
  let failed_total = $failed + fails
  set failed = "$&failed_total"
end

* A carry that could not be measured leaves its figures and the totals out, so the run fails.
if $carries eq 3
  echo "inflight_error_max_ps = $error_max"
  echo "ck_pulse_min_ps = $pulse_min"
  echo "dropped_pulses = $dropped"
end
echo "failed_edges = $failed"
echo DESMO_DONE
.endc

.end
