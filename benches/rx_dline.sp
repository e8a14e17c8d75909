rx_dline testbench: strobe delay over all 128 codes in one transient
.include spice/rx_dline.sp

* SUPPLY
vrx vdd_rx 0 {vdd}

* STROBE
* 4 GHz from an inverter-like drive (200 ohm, 15 ps edges). The 50% crossings are 0.1 ns and
* 0.225 ns after every whole nanosecond.
vstb stb 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
rstb stb in {200*rpass}

* CODE
* Binary count through 1 kohm with 20 ps edges. Code k is held for five strobe periods, from
* 1.25 (k+1) ns, and code 0 also from time zero, so the line runs before the first hold. At ss
* with doubled wire loads the top codes delay 0.8 ns, and the low pulse after the first edges
* of a hold must still leave the line within it.
vd0 c0 0 pulse(0 {vdd} 2.49n 20p 20p 1.23n 2.5n)
vd1 c1 0 pulse(0 {vdd} 3.74n 20p 20p 2.48n 5n)
vd2 c2 0 pulse(0 {vdd} 6.24n 20p 20p 4.98n 10n)
vd3 c3 0 pulse(0 {vdd} 11.24n 20p 20p 9.98n 20n)
vd4 c4 0 pulse(0 {vdd} 21.24n 20p 20p 19.98n 40n)
vd5 c5 0 pulse(0 {vdd} 41.24n 20p 20p 39.98n 80n)
vd6 c6 0 pulse(0 {vdd} 81.24n 20p 20p 79.98n 160n)
rd0 c0 d0 {1k*rpass}
rd1 c1 d1 {1k*rpass}
rd2 c2 d2 {1k*rpass}
rd3 c3 d3 {1k*rpass}
rd4 c4 d4 {1k*rpass}
rd5 c5 d5 {1k*rpass}
rd6 c6 d6 {1k*rpass}

* LINE
xdline in out d0 d1 d2 d3 d4 d5 d6 vdd_rx 0 rx_dline
cload out 0 {2f*cpass} ; rx_ckgen input

* KLU keeps the factorisation cheap. With Sparse 1.3 the ss run at seed 1 took a pivot order
* with six times the matrix entries and ran six times longer.
.options klu

.control
save v(in) v(out) v(vdd_rx) i(vrx)

* A 2 ps step moves every code step by less than 0.1 ps against a 1 ps step, at half the CPU.
tran 2p 161.25n 0 2p

let vsup = v(vdd_rx)[0]
let vmid = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* EDGES PER CODE
* The line is up to 0.8 ns long at ss, so the last edges of a hold would still be inside it at
* the next change. The first rising and falling edges of each hold are measured instead, and
* both must leave the line before the next change. Each output edge is searched for from the
* previous code's delay less 80 ps rather than by counting edges, because a code change with
* the strobe running can drop a pulse that is inside the line at the time.
* The edges that are inside the line at a change (input rise 150 ps and fall 25 ps before it)
* are checked against the delays of the codes on either side of the change. An error of more
* than 200 ps means the search found the next pulse, so the pulse was dropped.
let rise = vector(128)
let fall = vector(128)
let slew = vector(128)
let width = vector(128)
let fails = 0
let late = 0
let flight = 0
let dropped = 0

* The first edges of the run, under code 0, seed the search of the first hold. A fixed guess
* cannot serve every corner, because code 0 delays 60 ps at ff and 200 ps at ss with doubled
* wire loads, more than one strobe half period apart.
let lastr = -1
let lastf = -1
meas tran lastr trig v(in) val=$&vmid rise=1 targ v(out) val=$&vmid rise=1 > /dev/null
meas tran lastf trig v(in) val=$&vmid fall=1 targ v(out) val=$&vmid fall=1 > /dev/null
if lastr <= 0 | lastf <= 0
  let fails = fails + 1
  let lastr = 80p
  let lastf = 80p
end
let k = 0
while k < 128
  let tin = (k + 1)*1.25n
  let tor = tin + 20p + lastr
  let tof = tin + 145p + lastf
  let dr = -1
  let df = -1
  let tr = -1
  let tf = -1
  let th = -1
  let tl = -1
  meas tran dr trig v(in) val=$&vmid rise=1 td=$&tin targ v(out) val=$&vmid rise=1 td=$&tor > /dev/null
  meas tran df trig v(in) val=$&vmid fall=1 td=$&tin targ v(out) val=$&vmid fall=1 td=$&tof > /dev/null
  meas tran tr trig v(out) val=$&vlow rise=1 td=$&tor targ v(out) val=$&vhigh rise=1 td=$&tor > /dev/null
  meas tran tf trig v(out) val=$&vhigh fall=1 td=$&tof targ v(out) val=$&vlow fall=1 td=$&tof > /dev/null
  meas tran th trig v(out) val=$&vmid rise=1 td=$&tor targ v(out) val=$&vmid fall=1 td=$&tor > /dev/null
  meas tran tl trig v(out) val=$&vmid fall=1 td=$&tof targ v(out) val=$&vmid rise=1 td=$&tof > /dev/null
  if dr <= 0 | df <= 0 | tr <= 0 | tf <= 0 | th <= 0 | tl <= 0
    let fails = fails + 1
  end
  if df > 1015p | dr > 1140p
    let late = late + 1
  end
  if k > 0
    let tfr = tin - 160p
    let tff = tin - 35p
    let tfro = tin - 230p + min(lastr, dr)
    let tffo = tin - 105p + min(lastf, df)
    let fr = -1
    let ff = -1
    meas tran fr trig v(in) val=$&vmid rise=1 td=$&tfr targ v(out) val=$&vmid rise=1 td=$&tfro > /dev/null
    meas tran ff trig v(in) val=$&vmid fall=1 td=$&tff targ v(out) val=$&vmid fall=1 td=$&tffo > /dev/null
    if fr <= 0 | ff <= 0
      let fails = fails + 1
    end
    let errr = max(max(fr - max(lastr, dr), min(lastr, dr) - fr), 0)
    let errf = max(max(ff - max(lastf, df), min(lastf, df) - ff), 0)
    if errr > 200p | errf > 200p
      let dropped = dropped + 1
    else
      let flight = max(flight, max(errr, errf))
    end
  end
  let rise[k] = dr
  let fall[k] = df
  let slew[k] = max(tr, tf)
  let width[k] = min(th, tl)
  let lastr = dr
  let lastf = df
  let k = k + 1
end

* FIGURES
let mean = 0.5*(rise + fall)
let delay0 = 1e12*mean[0]
let delay127 = 1e12*mean[127]
let range = delay127 - delay0
let steprise = rise[1,127] - rise[0,126]
let stepfall = fall[1,127] - fall[0,126]
let stepmax = 1e12*max(vecmax(steprise), vecmax(stepfall))
let stepmin = 1e12*min(vecmin(steprise), vecmin(stepfall))
let skew = rise - fall
let skewmax = 1e12*vecmax(abs(skew))
let skewspread = 1e12*(vecmax(skew) - vecmin(skew))
let slewmax = 1e12*vecmax(slew)
let widthmin = 1e12*vecmin(width)
let flightmax = 1e12*flight

* Code 64 is held from 81.25 ns, and the last edge that entered under code 63 has left by 82 ns.
meas tran charge integ i(vrx) from=82n to=82.25n > /dev/null
let energy = -1e15*charge*vsup

echo delay_code0_ps = $&delay0
echo delay_code127_ps = $&delay127
echo range_ps = $&range
echo step_max_ps = $&stepmax
echo step_min_ps = $&stepmin
echo rise_fall_worst_ps = $&skewmax
echo rise_fall_spread_ps = $&skewspread
echo out_edge_max_ps = $&slewmax
echo out_pulse_min_ps = $&widthmin
echo energy_code64_fj = $&energy
echo inflight_error_max_ps = $&flightmax
echo dropped_pulses = $&dropped
echo failed_edges = $&fails
echo late_edges = $&late

let tend = time[length(time) - 1]
if tend > 161.24n
  echo DESMO_DONE
end
.endc

.end
