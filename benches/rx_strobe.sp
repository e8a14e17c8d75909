rx_strobe bench
.include spice/pad_esd.sp
.include spice/rx_strobe.sp

* SUPPLY
vrx vdd_rx 0 {vdd}

* STROBE PAIR
* 25 ps ramps through 45 ohm into the 200 fF pads give 28 ps (10-90) at the pads at tt.
* There is no line here, so the pads carry no ringing.
vsrc_t src_t 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
vsrc_c src_c 0 pulse({vdd} 0 0 25p 25p 100p 250p)
rsrc_t src_t in_t {45*rpass}
rsrc_c src_c in_c {45*rpass}
xpad_t in_t 0 pad_esd
xpad_c in_c 0 pad_esd

* RECEIVER
xstrobe in_t in_c out vdd_rx 0 rx_strobe
cload out 0 {1.5f*cpass}   ; rx_dline input inverter of 2+2 fins

.csparam rail={vdd}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
tran 0.25p 2.5n

* EDGES
let vdiff = v(in_t)-v(in_c)
meas tran pad_rise_s trig v(in_t) val=$&low rise=4 targ v(in_t) val=$&high rise=4
meas tran delay_rise_s trig vdiff val=0 rise=4 targ v(out) val=$&half rise=4
meas tran delay_fall_s trig vdiff val=0 fall=4 targ v(out) val=$&half fall=4
meas tran rise_s trig v(out) val=$&low rise=4 targ v(out) val=$&high rise=4
meas tran fall_s trig v(out) val=$&high fall=4 targ v(out) val=$&low fall=4

* DUTY OVER SIX PERIODS
let k = 3
let spread = 0
while k < 9
  let next = k + 1
  meas tran up_s when v(out)=$&half rise=$&k
  meas tran down_s when v(out)=$&half fall=$&k
  meas tran next_s when v(out)=$&half rise=$&next
  let spread = spread + (down_s - up_s) - (next_s - down_s)
  let k = k + 1
end

* ENERGY OVER FOUR PERIODS
meas tran charge_c integ i(vrx) from=1.25n to=2.25n

let pad_rise_ps = pad_rise_s*1e12
let delay_ps = (delay_rise_s + delay_fall_s)/2*1e12
let delay_rise_ps = delay_rise_s*1e12
let delay_fall_ps = delay_fall_s*1e12
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let duty_ps = spread/12*1e12
let energy_fj = -charge_c*rail/4*1e15
print pad_rise_ps delay_ps delay_rise_ps delay_fall_ps rise_ps fall_ps duty_ps energy_fj
echo DESMO_DONE
.endc
.end
