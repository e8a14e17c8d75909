rx_vref_dac levels, linearity and settling under two clocked slicers
.include spice/rx_vref_dac.sp
.include spice/rx_slicer.sp

.csparam supply={vdd}

* CODE INPUTS
* Static levels set the code for the operating points. The ramps step every bit
* from 0 to 1 at 1 ns and back at 19 ns, through 1 kohm like a logic output.
vd0 d0_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd1 d1_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd2 d2_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd3 d3_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd4 d4_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd5 d5_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
vd6 d6_source 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 19n {vdd} 19.02n 0)
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
rd6 d6_source d6 1k

* DAC
xdac_e d0 d1 d2 d3 d4 d5 d6 vref vdd_dac 0 rx_vref_dac
vdac_supply vdd_dac 0 {vdd}
vsupply vdd_rx 0 {vdd}

* SLICER LOAD
* Both slicers hang on this one vref on opposite clock phases, which doubles the
* kick-back that one DAC sees in the lane.
vck ck_source 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
rck ck_source ck_e 200
vckb ckb_source 0 pulse({vdd} 0 100p 15p 15p 110p 250p)
rckb ckb_source ck_o 200
* in swings 0.25 to 0.75 vdd so that both slicers keep changing their decisions
vin in_source 0 pulse({0.25*vdd} {0.75*vdd} 220p 20p 20p 730p 1500p)
rin in_source in 45
xslicer_e in vref ck_e q_e qb_e vdd_rx 0 rx_slicer
xslicer_o in vref ck_o q_o qb_o vdd_rx 0 rx_slicer
cq_e q_e 0 1f
cqb_e qb_e 0 1f
cq_o q_o 0 1f
cqb_o qb_o 0 1f

.control
* STATIC TRANSFER, EVERY CODE
let levels = vector(128)
let currents = vector(128)
let code = 0
while code lt 128
  let rest = code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let bit_value = floor(rest/weight)
    let rest = rest - bit_value*weight
    let level = bit_value*supply
    alter vd$bit dc=$&level
  end
  op
  let levels[code] = v(vref)
  let currents[code] = -i(vdac_supply)
  let code = code + 1
end

let lsb = (levels[127] - levels[0])/127
let dnl_worst = 0
let dnl_major = 0
let inl_worst = 0
let code = 1
while code lt 128
  let dnl = (levels[code] - levels[code - 1])/lsb - 1
  let inl = (levels[code] - levels[0])/lsb - code
  let dnl_worst = max(dnl_worst, abs(dnl))
  let inl_worst = max(inl_worst, abs(inl))
  * major carries land on powers of two
  let carry = code - 2^floor(log(code)/log(2) + 1e-9)
  if carry eq 0
    let dnl_major = max(dnl_major, abs(dnl))
  end
  let code = code + 1
end
* monotonic when every step is positive
let step_min = 1
let code = 1
while code lt 128
  let step_min = min(step_min, (levels[code] - levels[code - 1])/lsb)
  let code = code + 1
end

foreach code 0 1 63 64 126 127
  let ideal = supply*(0.1 + $code*0.8/127)
  let level_mv = levels[$code]*1e3
  let error_mv = (levels[$code] - ideal)*1e3
  echo "vref_mv_code$code = $&level_mv"
  echo "vref_error_mv_code$code = $&error_mv"
end
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "dnl_major_max_lsb = $&dnl_major"
echo "dnl_max_lsb = $&dnl_worst"
echo "inl_max_lsb = $&inl_worst"
echo "step_min_lsb = $&step_min"
let current_ua = vecmax(currents)*1e6
echo "supply_ua_max = $&current_ua"

* SETTLING WITH THE SLICERS RUNNING
foreach bit 0 1 2 3 4 5 6
  alter vd$bit dc=0
end
tran 1p 37n 0 2p

let top = levels[127]
let bottom = levels[0]
meas tran final_top avg v(vref) from=18n to=19n > /dev/null
meas tran final_bottom avg v(vref) from=36n to=37n > /dev/null
let band_top = final_top - 1m
let band_bottom = final_bottom + 1m
meas tran t_up when v(vref)=$&band_top rise=last > /dev/null
meas tran t_down when v(vref)=$&band_bottom fall=last > /dev/null
let half = supply/2
meas tran t_code_up when v(d6)=$&half rise=1 > /dev/null
meas tran t_code_down when v(d6)=$&half fall=1 > /dev/null
let settle_up = (t_up - t_code_up)*1e9
let settle_down = (t_down - t_code_down)*1e9
echo "settle_ns_0_to_127 = $&settle_up"
echo "settle_ns_127_to_0 = $&settle_down"

* time constant for the first-order model
let level_tau = final_bottom + 0.632*(final_top - final_bottom)
meas tran t_tau when v(vref)=$&level_tau rise=1 > /dev/null
let tau = (t_tau - t_code_up)*1e9
echo "tau_ns = $&tau"

* kick-back ripple and clocked levels
meas tran ripple_top pp v(vref) from=18n to=19n > /dev/null
meas tran ripple_bottom pp v(vref) from=36n to=37n > /dev/null
let ripple_mv = max(ripple_top, ripple_bottom)*1e3
let shift_mv = max(abs(final_top - top), abs(final_bottom - bottom))*1e3
echo "ripple_mv = $&ripple_mv"
echo "clocked_shift_mv = $&shift_mv"
echo DESMO_DONE
.endc

.end
