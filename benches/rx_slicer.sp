rx_slicer decision time and kick-back over the VREF ladder range
.include spice/rx_slicer.sp

.csparam supply={vdd}
.param level=0.5

* CLOCK, INVERTER-LIKE DRIVE
* 200 ohm and 15 ps edges stand in for the rx_ckgen output stage
vck ck_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
rck ck_source ck 200

* DATA AND REFERENCE
* in toggles between level-5 mV and level+5 mV near every falling clock edge
vin in_source 0 pulse({level*vdd-5m} {level*vdd+5m} 220p 20p 20p 230p 500p)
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
set decision_max = 0
set kickback_max = 0
set kickback_in_max = 0
set wrong = 0
set min_step = 1
set energy_max = 0

foreach level 0.1 0.3 0.5 0.7 0.9
  alterparam level=$level
  reset
  tran 0.5p 1.6n 0 0.5p

  let half = supply/2
  let nominal = supply*$level
  let worst_high = 0
  let worst_low = 0

  * decisions on clock edges 2 to 6, since edge 1 only pulls the latch out of its
  * symmetric operating point
  foreach edge 2 3 4 5 6
    meas tran t_ck when v(ck)=$&half rise=$edge > /dev/null
    meas tran t_q when v(q)=$&half cross=1 td=$&t_ck > /dev/null
    meas tran t_qb when v(qb)=$&half cross=1 td=$&t_ck > /dev/null
    let t_late = t_ck + 200p
    let t_before = t_ck - 20p
    meas tran in_at find v(in) at=$&t_before > /dev/null
    meas tran ref_at find v(ref) at=$&t_before > /dev/null
    let step = in_at - ref_at
    meas tran q_late find v(q) at=$&t_late > /dev/null
    let delay = max(t_q, t_qb) - t_ck
    if step gt 0
      let worst_high = max(worst_high, delay)
    else
      let worst_low = max(worst_low, delay)
    end
    let right = ((step gt 0) and (q_late gt half)) or ((step lt 0) and (q_late lt half))
    let wrong_count = $wrong + 1 - right
    set wrong = "$&wrong_count"
    let step_min = min($min_step, abs(step))
    set min_step = "$&step_min"
  end

  * kick-back after the first edge
  meas tran ref_high max v(ref) from=300p to=1.6n > /dev/null
  meas tran ref_low min v(ref) from=300p to=1.6n > /dev/null
  meas tran in_high max v(in) from=300p to=1.6n > /dev/null
  meas tran in_low min v(in) from=300p to=1.6n > /dev/null
  let kick = max(ref_high - nominal, nominal - ref_low)
  let kick_in = max(in_high - nominal - 5m, nominal - 5m - in_low)

  * supply energy per clock over edges 2 to 6
  meas tran t_first when v(ck)=$&half rise=2 > /dev/null
  meas tran t_last when v(ck)=$&half rise=6 > /dev/null
  meas tran supply_current avg i(vsupply) from=$&t_first to=$&t_last > /dev/null
  let energy_fj = -supply_current*supply*250p*1e15
  let energy = max($energy_max, energy_fj)
  set energy_max = "$&energy"

  let label = $level*100
  let high_ps = worst_high*1e12
  let low_ps = worst_low*1e12
  set tag = "$&label"
  echo "decision_ps_ref{$tag}_high = $&high_ps"
  echo "decision_ps_ref{$tag}_low = $&low_ps"
  let decision_ps = max($decision_max, max(high_ps, low_ps))
  set decision_max = "$&decision_ps"
  let kick_mv = max($kickback_max, kick*1e3)
  set kickback_max = "$&kick_mv"
  let kick_in_mv = max($kickback_in_max, kick_in*1e3)
  set kickback_in_max = "$&kick_in_mv"
end

echo "decision_max_ps = $decision_max"
echo "wrong_decisions = $wrong"
let step_mv = $min_step*1e3
echo "input_step_min_mv = $&step_mv"
echo "kickback_ref_mv = $kickback_max"
echo "kickback_in_mv = $kickback_in_max"
echo "energy_fj_per_clock = $energy_max"
echo DESMO_DONE
.endc

.end
