tx_driver eight levels, impedance, group skew and edges
.include spice/tx_leg.sp
.include spice/tx_driver.sp
.include spice/pad_esd.sp

vtx vdd_tx 0 {vdd}

* CODE BITS
* Each bit stands in for a tx_ser4 output: 200 ohm source, 20 ps ramps. The
* bits step alone (b0, b1, b2), then together (code 0 to 7 and back).
vb0 src_b0 0 dc 0 pwl(0 0 100p 0 120p {vdd} 400p {vdd} 420p 0 1900p 0 1920p {vdd} 2200p {vdd} 2220p 0)
vb1 src_b1 0 dc 0 pwl(0 0 700p 0 720p {vdd} 1000p {vdd} 1020p 0 1900p 0 1920p {vdd} 2200p {vdd} 2220p 0)
vb2 src_b2 0 dc 0 pwl(0 0 1300p 0 1320p {vdd} 1600p {vdd} 1620p 0 1900p 0 1920p {vdd} 2200p {vdd} 2220p 0)
rb0 src_b0 b0 200
rb1 src_b1 b1 200
rb2 src_b2 b2 200

xdrv b0 b1 b2 pad vdd_tx 0 tx_driver
xpad pad 0 pad_esd

* LOAD
* For edges a 45 ohm resistor to mid-rail stands in for the line during its
* round trip. Levels are taken with the pad open, and the impedance as the
* Thevenin chord between 45 ohm loads to either rail.
rline pad line_end 45
vline line_end 0 {vdd/2}

.control
* Results of the static loop live in the const plot, because every op opens a
* new plot.
op
setplot const
let supply = op1.vdd_tx
let level = vector(8)
let idd = vector(8)
let pad_low = vector(8)
let pad_high = vector(8)
setplot op1

* STATIC CODES
foreach code 0 1 2 3 4 5 6 7
  let drive2 = supply*floor($code/4)
  let drive1 = supply*(floor($code/2) - 2*floor($code/4))
  let drive0 = supply*($code - 2*floor($code/2))
  alter vb0 dc=$&drive0
  alter vb1 dc=$&drive1
  alter vb2 dc=$&drive2
  alter rline resistance=1e12
  op
  let level[$code] = v(pad)
  let idd[$code] = -i(vtx)
  alter rline resistance=45
  alter vline dc=0
  op
  let pad_low[$code] = v(pad)
  alter vline dc=$&supply
  op
  let pad_high[$code] = v(pad)
end
let zout = 45*(pad_high-pad_low)/(pad_low+supply-pad_high)

* LEVEL FIGURES
let err = 1e3*(level-supply*vector(8)/7)
let level_c0_mv = 1e3*level[0]
let level_c1_mv = 1e3*level[1]
let level_c2_mv = 1e3*level[2]
let level_c3_mv = 1e3*level[3]
let level_c4_mv = 1e3*level[4]
let level_c5_mv = 1e3*level[5]
let level_c6_mv = 1e3*level[6]
let level_c7_mv = 1e3*level[7]
let err_c0_mv = err[0]
let err_c1_mv = err[1]
let err_c2_mv = err[2]
let err_c3_mv = err[3]
let err_c4_mv = err[4]
let err_c5_mv = err[5]
let err_c6_mv = err[6]
let err_c7_mv = err[7]
let err_max_mv = vecmax(abs(err))
print level_c0_mv level_c1_mv level_c2_mv level_c3_mv level_c4_mv level_c5_mv level_c6_mv level_c7_mv
print err_c0_mv err_c1_mv err_c2_mv err_c3_mv err_c4_mv err_c5_mv err_c6_mv err_c7_mv err_max_mv

* IMPEDANCE FIGURES
let z_c0_ohm = zout[0]
let z_c1_ohm = zout[1]
let z_c2_ohm = zout[2]
let z_c3_ohm = zout[3]
let z_c4_ohm = zout[4]
let z_c5_ohm = zout[5]
let z_c6_ohm = zout[6]
let z_c7_ohm = zout[7]
let z_spread_pct = 100*(vecmax(zout)-vecmin(zout))/mean(zout)
print z_c0_ohm z_c1_ohm z_c2_ohm z_c3_ohm z_c4_ohm z_c5_ohm z_c6_ohm z_c7_ohm z_spread_pct

* SUPPLY CURRENT
let idd_c3_ma = 1e3*idd[3]
let idd_c4_ma = 1e3*idd[4]
print idd_c3_ma idd_c4_ma

* SWITCHING
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter rline resistance=45
let line_level = supply/2
alter vline dc=$&line_level
tran 0.25p 2500p
let half = supply/2

* Delay of each bit from its source to the middle of its own pad step.
meas tran pad_0 find v(pad) at=98p
meas tran pad_b0 find v(pad) at=398p
meas tran pad_b1 find v(pad) at=998p
meas tran pad_b2 find v(pad) at=1598p
let mid_b0 = (pad_0+pad_b0)/2
let mid_b1 = (pad_0+pad_b1)/2
let mid_b2 = (pad_0+pad_b2)/2
meas tran src_b0_rise when v(src_b0)=$&half rise=1
meas tran src_b0_fall when v(src_b0)=$&half fall=1
meas tran src_b1_rise when v(src_b1)=$&half rise=1
meas tran src_b1_fall when v(src_b1)=$&half fall=1
meas tran src_b2_rise when v(src_b2)=$&half rise=1
meas tran src_b2_fall when v(src_b2)=$&half fall=1
meas tran pad_b0_rise when v(pad)=$&mid_b0 rise=1
meas tran pad_b0_fall when v(pad)=$&mid_b0 fall=1
meas tran pad_b1_rise when v(pad)=$&mid_b1 rise=1 from=600p
meas tran pad_b1_fall when v(pad)=$&mid_b1 fall=1 from=600p
meas tran pad_b2_rise when v(pad)=$&mid_b2 rise=1 from=1200p
meas tran pad_b2_fall when v(pad)=$&mid_b2 fall=1 from=1200p
let rise_delay = vector(3)
let fall_delay = vector(3)
let rise_delay[0] = pad_b0_rise-src_b0_rise
let rise_delay[1] = pad_b1_rise-src_b1_rise
let rise_delay[2] = pad_b2_rise-src_b2_rise
let fall_delay[0] = pad_b0_fall-src_b0_fall
let fall_delay[1] = pad_b1_fall-src_b1_fall
let fall_delay[2] = pad_b2_fall-src_b2_fall
let delay_rise_ps = 1e12*mean(rise_delay)
let delay_fall_ps = 1e12*mean(fall_delay)
let skew_rise_ps = 1e12*(vecmax(rise_delay)-vecmin(rise_delay))
let skew_fall_ps = 1e12*(vecmax(fall_delay)-vecmin(fall_delay))
let group_skew_ps = skew_rise_ps
if skew_fall_ps > skew_rise_ps
  let group_skew_ps = skew_fall_ps
end
print delay_rise_ps delay_fall_ps skew_rise_ps skew_fall_ps group_skew_ps

* Full step, code 0 to 7 and back.
meas tran pad_c0 find v(pad) at=1898p
meas tran pad_c7 find v(pad) at=2198p
let pad_20 = pad_c0+0.2*(pad_c7-pad_c0)
let pad_80 = pad_c0+0.8*(pad_c7-pad_c0)
meas tran t20_rise when v(pad)=$&pad_20 rise=1 from=1800p
meas tran t80_rise when v(pad)=$&pad_80 rise=1 from=1800p
meas tran t80_fall when v(pad)=$&pad_80 fall=1 from=2100p
meas tran t20_fall when v(pad)=$&pad_20 fall=1 from=2100p
let rise_ps = 1e12*(t80_rise-t20_rise)
let fall_ps = 1e12*(t20_fall-t80_fall)
print rise_ps fall_ps

* Input charge of each bit over its own rising step.
meas tran q_b0 integ i(vb0) from=95p to=395p
meas tran q_b1 integ i(vb1) from=695p to=995p
meas tran q_b2 integ i(vb2) from=1295p to=1595p
let cin_b0_ff = -1e15*q_b0/supply
let cin_b1_ff = -1e15*q_b1/supply
let cin_b2_ff = -1e15*q_b2/supply
print cin_b0_ff cin_b1_ff cin_b2_ff
echo DESMO_DONE
.endc
.end
