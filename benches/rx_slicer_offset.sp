rx_slicer input offset from one slow ramp up and down across ref
.include spice/rx_slicer.sp

.csparam supply={vdd}
.csparam span={span}
.csparam cycles={cycles}
.param level=0.5
.param span=80m
.param cycles=64

* CLOCK, INVERTER-LIKE DRIVE
vck ck_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
rck ck_source ck 200

* RAMP ON IN, REFERENCE
* in sweeps level-span to level+span over cycles clock periods and back down. The
* half-period hold at the top puts the falling samples half a step off the rising
* ones, so the mean of the two flip points resolves a quarter step.
vin in_source 0 pwl(0 {level*vdd-span} 100p {level*vdd-span}
+ {100p+cycles*250p} {level*vdd+span} {225p+cycles*250p} {level*vdd+span}
+ {225p+2*cycles*250p} {level*vdd-span})
rin in_source in 45 ; line impedance
vref ref_source 0 {level*vdd}
rref ref_source ref {6.45k*rpass} ; rx_vref_dac output impedance
cref ref 0 {200f*cpass} ; rx_vref_dac decap

* SLICER
xslicer_e in ref ck q qb vdd_rx 0 rx_slicer
vsupply vdd_rx 0 {vdd}
cq q 0 1f ; decision flop and wire
cqb qb 0 1f

.control
set flips_max = 0
foreach level 0.5 0.2 0.8
  alterparam level=$level
  reset
  let stop = 100p + (2*cycles + 1)*250p
  tran 1p $&stop 0 1p

  let half = supply/2
  let ones_up = 0
  let ones_down = 0
  let changes = 0
  let previous = 0

  * count high decisions on each half of the ramp
  let edge = 1
  while edge le 2*cycles
    let t_sample = 100p + (edge - 1)*250p + 200p
    meas tran q_sample find v(q) at=$&t_sample > /dev/null
    let decision = q_sample gt half
    if edge le cycles
      let ones_up = ones_up + decision
    else
      let ones_down = ones_down + decision
    end
    if edge gt 1
      let changes = changes + abs(decision - previous)
    end
    let previous = decision
    let edge = edge + 1
  end
  let flips = max($flips_max, changes)
  set flips_max = "$&flips"

  * flip input midway between the two edges around it, less the mean of ref
  let zeros_up = cycles - ones_up
  let flip_up = 0
  let flip_down = 0
  * an offset outside the ramp cannot be measured, and the Error line fails the run
  if (zeros_up ge 1) and (zeros_up le cycles - 1)
    let edge_low = zeros_up
    let edge_high = zeros_up + 1
    meas tran t_low when v(ck)=$&half rise=$&edge_low > /dev/null
    meas tran t_high when v(ck)=$&half rise=$&edge_high > /dev/null
    meas tran in_low find v(in_source) at=$&t_low > /dev/null
    meas tran in_high find v(in_source) at=$&t_high > /dev/null
    let t_start = t_high - 250p
    meas tran ref_mean avg v(ref) from=$&t_start to=$&t_high > /dev/null
    let flip_up = (in_low + in_high)/2 - ref_mean
  else
    echo "Error: rising decision flip outside the ramp at level $level"
  end
  if (ones_down ge 1) and (ones_down le cycles - 1)
    let edge_high = cycles + ones_down
    let edge_low = edge_high + 1
    meas tran t_high when v(ck)=$&half rise=$&edge_high > /dev/null
    meas tran t_low when v(ck)=$&half rise=$&edge_low > /dev/null
    meas tran in_high find v(in_source) at=$&t_high > /dev/null
    meas tran in_low find v(in_source) at=$&t_low > /dev/null
    let t_start = t_low - 250p
    meas tran ref_mean avg v(ref) from=$&t_start to=$&t_low > /dev/null
    let flip_down = (in_low + in_high)/2 - ref_mean
  else
    echo "Error: falling decision flip outside the ramp at level $level"
  end

  * the gap between the rising and falling flips includes half a step of quantisation
  let offset = (flip_up + flip_down)/2*1e3
  let hysteresis = (flip_up - flip_down)*1e3
  let label = $level*100
  if $level eq 0.5
    echo "offset_mv = $&offset"
    echo "hysteresis_mv = $&hysteresis"
  else
    echo "offset_mv_ref$&label = $&offset"
    echo "hysteresis_mv_ref$&label = $&hysteresis"
  end
end

let step_mv = 2*span/cycles*1e3
echo "ramp_step_mv = $&step_mv"
echo "decision_changes_max = $flips_max"
echo DESMO_DONE
.endc

.end
