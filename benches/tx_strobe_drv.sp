tx_strobe_drv pair impedance and crossing skew
.include spice/tx_leg.sp
.include spice/tx_strobe_drv.sp
.include spice/pad_esd.sp

vtx vdd_tx 0 {vdd}

* STROBE INPUTS
* Complementary 4 GHz from sources that stand in for the strobe serialisers
* (200 ohm, 20 ps ramps).
vin_t src_t 0 dc 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
vin_c src_c 0 dc 0 pulse({vdd} 0 100p 20p 20p 105p 250p)
rin_t src_t in_t 200
rin_c src_c in_c 200

xstb in_t in_c pad_t pad_c vdd_tx 0 tx_strobe_drv
xpad_t pad_t 0 pad_esd
xpad_c pad_c 0 pad_esd

* LOAD
* A 45 ohm resistor to mid-rail on each pad stands in for its line during the
* round trip. The impedance is taken from 45 ohm loads to either rail.
rline_t pad_t line_t 45
rline_c pad_c line_c 45
vline_t line_t 0 {vdd/2}
vline_c line_c 0 {vdd/2}

.control
* Keep results in the const plot, because every op opens a new plot.
op
setplot const
let supply = op1.vdd_tx
let pad_low = vector(4)
let pad_high = vector(4)
setplot op1

* STATIC IMPEDANCE
* Index 0 and 1 hold pad_t and pad_c with in_t high, 2 and 3 with in_t low.
foreach state 0 2
  let drive_t = supply*(1 - $state/2)
  let drive_c = supply - drive_t
  alter vin_t dc=$&drive_t
  alter vin_c dc=$&drive_c
  alter vline_t dc=0
  alter vline_c dc=0
  op
  let pad_low[$state] = v(pad_t)
  let pad_low[$state + 1] = v(pad_c)
  alter vline_t dc=$&supply
  alter vline_c dc=$&supply
  op
  let pad_high[$state] = v(pad_t)
  let pad_high[$state + 1] = v(pad_c)
end
let zout = 45*(pad_high-pad_low)/(pad_low+supply-pad_high)
let z_t_high_ohm = zout[0]
let z_c_low_ohm = zout[1]
let z_t_low_ohm = zout[2]
let z_c_high_ohm = zout[3]
let z_spread_pct = 100*(vecmax(zout)-vecmin(zout))/mean(zout)
print z_t_high_ohm z_t_low_ohm z_c_high_ohm z_c_low_ohm z_spread_pct

* SWITCHING
let line_level = supply/2
alter vin_t dc=0
alter vin_c dc=$&supply
alter vline_t dc=$&line_level
alter vline_c dc=$&line_level
tran 0.25p 1100p

* Single-ended crossings at each pad's own mid level, in the third period.
meas tran t_high find v(pad_t) at=720p
meas tran t_low find v(pad_t) at=840p
meas tran c_high find v(pad_c) at=840p
meas tran c_low find v(pad_c) at=720p
let t_mid = (t_high+t_low)/2
let c_mid = (c_high+c_low)/2
meas tran t_rise when v(pad_t)=$&t_mid rise=3
meas tran t_fall when v(pad_t)=$&t_mid fall=3
meas tran c_rise when v(pad_c)=$&c_mid rise=3
meas tran c_fall when v(pad_c)=$&c_mid fall=3
let skew_rise_ps = 1e12*(t_rise-c_fall)
let skew_fall_ps = 1e12*(t_fall-c_rise)
let pair_skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > pair_skew_ps
  let pair_skew_ps = abs(skew_fall_ps)
end
print skew_rise_ps skew_fall_ps pair_skew_ps

* Differential crossings over one full period.
meas tran x_rise when v(pad_t)=v(pad_c) rise=3
meas tran x_fall when v(pad_t)=v(pad_c) fall=3
meas tran x_next when v(pad_t)=v(pad_c) rise=4
let high_ps = 1e12*(x_fall-x_rise)
let low_ps = 1e12*(x_next-x_fall)
let duty_error_ps = (high_ps-low_ps)/2
print high_ps low_ps duty_error_ps

* Edges of pad_t, 20 to 80% of its own swing.
let t_20 = t_low+0.2*(t_high-t_low)
let t_80 = t_low+0.8*(t_high-t_low)
meas tran t20_rise when v(pad_t)=$&t_20 rise=3
meas tran t80_rise when v(pad_t)=$&t_80 rise=3
meas tran t80_fall when v(pad_t)=$&t_80 fall=3
meas tran t20_fall when v(pad_t)=$&t_20 fall=3
let rise_ps = 1e12*(t80_rise-t20_rise)
let fall_ps = 1e12*(t20_fall-t80_fall)
print rise_ps fall_ps

* Input charge of in_t over one rising edge.
meas tran q_t integ i(vin_t) from=595p to=720p
let cin_t_ff = -1e15*q_t/supply
print cin_t_ff
echo DESMO_DONE
.endc
.end
