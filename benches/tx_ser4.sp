tx_ser4 bench
.include spice/tx_clkbuf.sp
.include spice/tx_ser4.sp

* SUPPLIES
vsupply vdd_tx 0 {vdd}
vmeas_clock vdd_tx vdd_clock 0
vmeas_b0 vdd_tx vdd_b0 0
vmeas_serial vdd_tx vdd_serial 0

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

* PRBS7 WORDS, CHANGING AT CK180 RISING
* The three code bits carry one PRBS7 (x^7 + x^6 + 1, all-ones seed) at offsets of 0, 42 and 85 bits.
vdata_b0_0 source_b0_0 0 pwl(0p {vdd} 987.5p {vdd} 1012.5p {0} 2487.5p {0} 2512.5p {vdd}
+ 2987.5p {vdd} 3012.5p {0} 3987.5p {0} 4012.5p {vdd} 4487.5p {vdd} 4512.5p {0} 5487.5p {0}
+ 5512.5p {vdd} 6487.5p {vdd} 6512.5p {0} 6987.5p {0} 7012.5p {vdd} 7987.5p {vdd} 8012.5p {0}
+ 8487.5p {0} 8512.5p {vdd})
vdata_b0_1 source_b0_1 0 pwl(0p {vdd} 987.5p {vdd} 1012.5p {0} 1487.5p {0} 1512.5p {vdd}
+ 1987.5p {vdd} 2012.5p {0} 2987.5p {0} 3012.5p {vdd} 3487.5p {vdd} 3512.5p {0} 3987.5p {0}
+ 4012.5p {vdd} 5487.5p {vdd} 5512.5p {0} 5987.5p {0} 6012.5p {vdd} 7487.5p {vdd} 7512.5p {0}
+ 8487.5p {0} 8512.5p {vdd})
vdata_b0_2 source_b0_2 0 pwl(0p {vdd} 987.5p {vdd} 1012.5p {0} 3987.5p {0} 4012.5p {vdd}
+ 4487.5p {vdd} 4512.5p {0} 6987.5p {0} 7012.5p {vdd} 7987.5p {vdd} 8012.5p {0})
vdata_b0_3 source_b0_3 0 pwl(0p {vdd} 487.5p {vdd} 512.5p {0} 1987.5p {0} 2012.5p {vdd}
+ 2487.5p {vdd} 2512.5p {0} 2987.5p {0} 3012.5p {vdd} 3987.5p {vdd} 4012.5p {0} 4987.5p {0}
+ 5012.5p {vdd} 6487.5p {vdd} 6512.5p {0} 6987.5p {0} 7012.5p {vdd} 7487.5p {vdd} 7512.5p {0}
+ 7987.5p {0} 8012.5p {vdd} 8487.5p {vdd} 8512.5p {0})
vdata_b1_0 source_b1_0 0 pwl(0p {0} 1987.5p {0} 2012.5p {vdd} 2987.5p {vdd} 3012.5p {0}
+ 4987.5p {0} 5012.5p {vdd} 5487.5p {vdd} 5512.5p {0} 5987.5p {0} 6012.5p {vdd} 6487.5p {vdd}
+ 6512.5p {0} 7987.5p {0} 8012.5p {vdd})
vdata_b1_1 source_b1_1 0 pwl(0p {vdd} 1487.5p {vdd} 1512.5p {0} 1987.5p {0} 2012.5p {vdd}
+ 2487.5p {vdd} 2512.5p {0} 2987.5p {0} 3012.5p {vdd} 3487.5p {vdd} 3512.5p {0} 4487.5p {0}
+ 4512.5p {vdd} 6987.5p {vdd} 7012.5p {0} 7487.5p {0} 7512.5p {vdd} 7987.5p {vdd} 8012.5p {0})
vdata_b1_2 source_b1_2 0 pwl(0p {vdd} 987.5p {vdd} 1012.5p {0} 1487.5p {0} 1512.5p {vdd}
+ 2487.5p {vdd} 2512.5p {0} 2987.5p {0} 3012.5p {vdd} 3487.5p {vdd} 3512.5p {0} 3987.5p {0}
+ 4012.5p {vdd} 4987.5p {vdd} 5012.5p {0} 5487.5p {0} 5512.5p {vdd} 7487.5p {vdd} 7512.5p {0}
+ 7987.5p {0} 8012.5p {vdd})
vdata_b1_3 source_b1_3 0 pwl(0p {0} 487.5p {0} 512.5p {vdd} 1987.5p {vdd} 2012.5p {0} 2987.5p {0}
+ 3012.5p {vdd} 3987.5p {vdd} 4012.5p {0} 4987.5p {0} 5012.5p {vdd} 5487.5p {vdd} 5512.5p {0}
+ 5987.5p {0} 6012.5p {vdd} 6487.5p {vdd} 6512.5p {0} 6987.5p {0} 7012.5p {vdd} 7487.5p {vdd}
+ 7512.5p {0} 7987.5p {0} 8012.5p {vdd})
vdata_b2_0 source_b2_0 0 pwl(0p {vdd} 487.5p {vdd} 512.5p {0} 987.5p {0} 1012.5p {vdd}
+ 1487.5p {vdd} 1512.5p {0} 1987.5p {0} 2012.5p {vdd} 2487.5p {vdd} 2512.5p {0} 2987.5p {0}
+ 3012.5p {vdd} 6487.5p {vdd} 6512.5p {0})
vdata_b2_1 source_b2_1 0 pwl(0p {0} 487.5p {0} 512.5p {vdd} 987.5p {vdd} 1012.5p {0} 2487.5p {0}
+ 2512.5p {vdd} 4487.5p {vdd} 4512.5p {0} 5487.5p {0} 5512.5p {vdd} 5987.5p {vdd} 6012.5p {0}
+ 7487.5p {0} 7512.5p {vdd} 7987.5p {vdd} 8012.5p {0} 8487.5p {0} 8512.5p {vdd})
vdata_b2_2 source_b2_2 0 pwl(0p {vdd} 1487.5p {vdd} 1512.5p {0} 1987.5p {0} 2012.5p {vdd}
+ 2487.5p {vdd} 2512.5p {0} 4487.5p {0} 4512.5p {vdd} 5987.5p {vdd} 6012.5p {0} 7487.5p {0}
+ 7512.5p {vdd} 7987.5p {vdd} 8012.5p {0})
vdata_b2_3 source_b2_3 0 pwl(0p {vdd} 1987.5p {vdd} 2012.5p {0} 2487.5p {0} 2512.5p {vdd}
+ 3487.5p {vdd} 3512.5p {0} 4987.5p {0} 5012.5p {vdd} 5987.5p {vdd} 6012.5p {0} 6487.5p {0}
+ 6512.5p {vdd} 6987.5p {vdd} 7012.5p {0} 7987.5p {0} 8012.5p {vdd} 8487.5p {vdd} 8512.5p {0})
rdata_b0_0 source_b0_0 data_b0_0 {200*rpass}
rdata_b0_1 source_b0_1 data_b0_1 {200*rpass}
rdata_b0_2 source_b0_2 data_b0_2 {200*rpass}
rdata_b0_3 source_b0_3 data_b0_3 {200*rpass}
rdata_b1_0 source_b1_0 data_b1_0 {200*rpass}
rdata_b1_1 source_b1_1 data_b1_1 {200*rpass}
rdata_b1_2 source_b1_2 data_b1_2 {200*rpass}
rdata_b1_3 source_b1_3 data_b1_3 {200*rpass}
rdata_b2_0 source_b2_0 data_b2_0 {200*rpass}
rdata_b2_1 source_b2_1 data_b2_1 {200*rpass}
rdata_b2_2 source_b2_2 data_b2_2 {200*rpass}
rdata_b2_3 source_b2_3 data_b2_3 {200*rpass}

* SERIALISERS
xser_b0 data_b0_0 data_b0_1 data_b0_2 data_b0_3 ck0 ck90 ck180 ck270 q_b0 vdd_b0 0 tx_ser4
xser_b1 data_b1_0 data_b1_1 data_b1_2 data_b1_3 ck0 ck90 ck180 ck270 q_b1 vdd_serial 0 tx_ser4
xser_b2 data_b2_0 data_b2_1 data_b2_2 data_b2_3 ck0 ck90 ck180 ck270 q_b2 vdd_serial 0 tx_ser4
xser_st vdd_serial 0 vdd_serial 0 ck0 ck90 ck180 ck270 q_st vdd_serial 0 tx_ser4
xser_sc 0 vdd_serial 0 vdd_serial ck0 ck90 ck180 ck270 q_sc vdd_serial 0 tx_ser4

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
cw_data_b0_0 data_b0_0 0 {0.15f*wire*cpass}
cw_data_b0_1 data_b0_1 0 {0.15f*wire*cpass}
cw_data_b0_2 data_b0_2 0 {0.15f*wire*cpass}
cw_data_b0_3 data_b0_3 0 {0.15f*wire*cpass}
cw_data_b1_0 data_b1_0 0 {0.15f*wire*cpass}
cw_data_b1_1 data_b1_1 0 {0.15f*wire*cpass}
cw_data_b1_2 data_b1_2 0 {0.15f*wire*cpass}
cw_data_b1_3 data_b1_3 0 {0.15f*wire*cpass}
cw_data_b2_0 data_b2_0 0 {0.15f*wire*cpass}
cw_data_b2_1 data_b2_1 0 {0.15f*wire*cpass}
cw_data_b2_2 data_b2_2 0 {0.15f*wire*cpass}
cw_data_b2_3 data_b2_3 0 {0.15f*wire*cpass}

.tran 1p 8800p 0 2p

.control
run

* BITS SENT
* Word k changes at 500k ps, d0 is captured on ck270 rising at 500k + 125 ps and leaves at 500k + 250 ps.
* Words 1 to 16 are compared, and each row starts with the last bit of word 0.
compose sent values
+ 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1
+ 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
+ 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
+ 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
+ 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let row = 65
let start = 750p
let ui = 125p
let mid = v(vdd_tx)[0] / 2

* CROSSINGS AT THE EXPECTED EDGES
* Each search opens a quarter UI before the buffered clock edge, because the
* whole delay can pass half a UI at ss with doubled wire loads.
meas tran clock_edge when v(ck0)=$&mid rise=1 td=700p > /dev/null
let lead = clock_edge - start - ui/4
let early = 1
let late = -1
let offset_sum = 0
let edges = 0
let high_min = 1
let low_min = 1
let j = 0
foreach out q_b0 q_b1 q_b2 q_st q_sc
  let previous = -1
  let n = 1
  while n < row
    if sent[j*row + n] ne sent[j*row + n - 1]
      let boundary = start + (n - 1)*ui
      let from = boundary + lead
      meas tran cross_time when v($out)=$&mid cross=1 td=$&from > /dev/null
      let residue = cross_time - boundary
      let offset_sum = offset_sum + residue
      let edges = edges + 1
      if residue < early
        let early = residue
      end
      if residue > late
        let late = residue
      end
      if previous > 0
        let width = cross_time - previous
        if sent[j*row + n - 1] > 0
          if width < high_min
            let high_min = width
          end
        else
          if width < low_min
            let low_min = width
          end
        end
      end
      let previous = cross_time
      unlet cross_time
    end
    let n = n + 1
  end
  let j = j + 1
end
let offset = offset_sum / edges

* DECISIONS AT UI CENTRES
let errors = 0
let extra = 0
let high_level = 1
let low_level = 0
let j = 0
foreach out q_b0 q_b1 q_b2 q_st q_sc
  let expected = 0
  let n = 1
  while n < row
    let at = start + (n - 1)*ui + offset + ui/2
    meas tran sample find v($out) at=$&at > /dev/null
    if (sample gt mid) ne sent[j*row + n]
      let errors = errors + 1
    end
    if sent[j*row + n] > 0
      let high_level = min(high_level, sample)
    else
      let low_level = max(low_level, sample)
    end
    if sent[j*row + n] ne sent[j*row + n - 1]
      let expected = expected + 1
    end
    unlet sample
    let n = n + 1
  end

  * glitches
  let level = v($out) gt mid
  let window = (time ge start + offset - ui/2) * (time le start + offset + (row - 1.5)*ui)
  let count = length(level)
  let toggles = mean(abs(level[1,count-1] - level[0,count-2]) * window[1,count-1]) * (count - 1)
  let extra = extra + toggles - expected
  let j = j + 1
end

* LATENCY FROM THE CK270 EDGE THAT TAKES D0 OF WORD 1
meas tran capture_edge when v(ck270)=$&mid rise=1 td=525p > /dev/null
let latency = start + offset - capture_edge

* ENERGY OVER THE COMPARED WORDS
let stop = start + (row - 1)*ui
meas tran charge_b0 integ i(vmeas_b0) from=$&start to=$&stop > /dev/null
meas tran charge_serial integ i(vmeas_serial) from=$&start to=$&stop > /dev/null
meas tran charge_clock integ i(vmeas_clock) from=$&start to=$&stop > /dev/null
let bits = row - 1

* FIGURES
let bit_errors = errors
let bits_compared = 5 * bits
let extra_crossings = floor(extra + 0.5)
let pulse_high_min_ps = high_min * 1e12
let pulse_low_min_ps = low_min * 1e12
let crossing_spread_ps = (late - early) * 1e12
let latency_ps = latency * 1e12
let level_high_min_mv = high_level * 1e3
let level_low_max_mv = low_level * 1e3
let energy_ser_fj_per_bit = 2 * mid * charge_b0 / bits * 1e15
let energy_clock_fj_per_bit = 2 * mid * charge_clock / bits * 1e15
let energy_fj_per_bit = 2 * mid * (charge_b0 + charge_serial + charge_clock) / bits * 1e15
print bit_errors bits_compared extra_crossings
print pulse_high_min_ps pulse_low_min_ps crossing_spread_ps latency_ps
print level_high_min_mv level_low_max_mv
print energy_ser_fj_per_bit energy_clock_fj_per_bit energy_fj_per_bit
echo DESMO_DONE
.endc
.end
