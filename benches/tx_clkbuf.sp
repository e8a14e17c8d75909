tx_clkbuf bench
.include spice/tx_clkbuf.sp
.include spice/tx_ser4.sp

* SUPPLIES
vsupply vdd_tx 0 {vdd}
vmeas_clock vdd_tx vdd_clock 0

* CLOCKS, 2 GHZ, 50 OHM, 20 PS EDGES
vck0 source_ck0 0 pulse(0 {vdd} 237.5p 25p 25p 225p 500p)
vck90 source_ck90 0 pulse(0 {vdd} 362.5p 25p 25p 225p 500p)
vck180 source_ck180 0 pulse({vdd} 0 237.5p 25p 25p 225p 500p)
vck270 source_ck270 0 pulse({vdd} 0 362.5p 25p 25p 225p 500p)
rck0 source_ck0 input_ck0 {50*rpass}
rck90 source_ck90 input_ck90 {50*rpass}
rck180 source_ck180 input_ck180 {50*rpass}
rck270 source_ck270 input_ck270 {50*rpass}
xclkbuf0 input_ck0 ck0 vdd_clock 0 tx_clkbuf
xclkbuf90 input_ck90 ck90 vdd_clock 0 tx_clkbuf
xclkbuf180 input_ck180 ck180 vdd_clock 0 tx_clkbuf
xclkbuf270 input_ck270 ck270 vdd_clock 0 tx_clkbuf

* SERIALISERS AS THE LOAD
* The code bits hold fixed words that still toggle q within each cycle.
xser_b0 vdd_tx vdd_tx 0 0 ck0 ck90 ck180 ck270 q_b0 vdd_tx 0 tx_ser4
xser_b1 0 vdd_tx vdd_tx 0 ck0 ck90 ck180 ck270 q_b1 vdd_tx 0 tx_ser4
xser_b2 0 0 vdd_tx vdd_tx ck0 ck90 ck180 ck270 q_b2 vdd_tx 0 tx_ser4
xser_st vdd_tx 0 vdd_tx 0 ck0 ck90 ck180 ck270 q_st vdd_tx 0 tx_ser4
xser_sc 0 vdd_tx 0 vdd_tx ck0 ck90 ck180 ck270 q_sc vdd_tx 0 tx_ser4

* LOADS
* 3 fF stands in for the input of tx_driver's bit group (and of tx_strobe_drv)
* until the real driver is placed here.
cload_b0 q_b0 0 {3f*cpass}
cload_b1 q_b1 0 {3f*cpass}
cload_b2 q_b2 0 {3f*cpass}
cload_st q_st 0 {3f*cpass}
cload_sc q_sc 0 {3f*cpass}

* WIRE LOADS
cw_ck0 ck0 0 {0.15f*wire*cpass}
cw_ck90 ck90 0 {0.15f*wire*cpass}
cw_ck180 ck180 0 {0.15f*wire*cpass}
cw_ck270 ck270 0 {0.15f*wire*cpass}
cw_q_b0 q_b0 0 {0.15f*wire*cpass}
cw_q_b1 q_b1 0 {0.15f*wire*cpass}
cw_q_b2 q_b2 0 {0.15f*wire*cpass}
cw_q_st q_st 0 {0.15f*wire*cpass}
cw_q_sc q_sc 0 {0.15f*wire*cpass}

.tran 1p 2000p 0 1p

.control
run
let low = 0.1 * v(vdd_tx)[0]
let mid = 0.5 * v(vdd_tx)[0]
let high = 0.9 * v(vdd_tx)[0]

* EDGES IN THE THIRD CYCLE
* Every phase has one rising and one falling edge between 1000 and 1500 ps.
let rise_max = 0
let fall_max = 0
let rise_delays = vector(4)
let fall_delays = vector(4)
let k = 0
foreach phase ck0 ck90 ck180 ck270
  meas tran source_rise when v(source_$phase)=$&mid rise=1 td=1000p > /dev/null
  meas tran source_fall when v(source_$phase)=$&mid fall=1 td=1000p > /dev/null
  let from_rise = source_rise - 50p
  let from_fall = source_fall - 50p
  meas tran out_rise when v($phase)=$&mid rise=1 td=$&from_rise > /dev/null
  meas tran out_fall when v($phase)=$&mid fall=1 td=$&from_fall > /dev/null
  meas tran edge_rise trig v($phase) val=$&low rise=1 td=$&from_rise targ v($phase) val=$&high rise=1 td=$&from_rise > /dev/null
  meas tran edge_fall trig v($phase) val=$&high fall=1 td=$&from_fall targ v($phase) val=$&low fall=1 td=$&from_fall > /dev/null
  let rise_delays[k] = out_rise - source_rise
  let fall_delays[k] = out_fall - source_fall
  if edge_rise > rise_max
    let rise_max = edge_rise
  end
  if edge_fall > fall_max
    let fall_max = edge_fall
  end
  unlet source_rise source_fall out_rise out_fall edge_rise edge_fall
  let k = k + 1
end

* ENERGY OF THE FOUR BUFFERS
meas tran charge_clock integ i(vmeas_clock) from=1000p to=2000p > /dev/null

* FIGURES
let rise_max_ps = rise_max * 1e12
let fall_max_ps = fall_max * 1e12
let delay_ps = mean(rise_delays) * 1e12
let skew_rise_ps = (vecmax(rise_delays) - vecmin(rise_delays)) * 1e12
let skew_fall_ps = (vecmax(fall_delays) - vecmin(fall_delays)) * 1e12
let skew_ps = (max(vecmax(rise_delays), vecmax(fall_delays)) - min(vecmin(rise_delays), vecmin(fall_delays))) * 1e12
let energy_fj_per_cycle = v(vdd_tx)[0] * charge_clock / 2 * 1e15
print rise_max_ps fall_max_ps delay_ps
print skew_rise_ps skew_fall_ps skew_ps
print energy_fj_per_cycle
echo DESMO_DONE
.endc
.end
