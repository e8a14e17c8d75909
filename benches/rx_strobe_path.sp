rx_strobe_path bench
.include spice/pad_esd.sp
.include spice/rx_strobe.sp
.include spice/rx_ckgen.sp

* SUPPLY
vrx vdd_rx 0 {vdd}

* STROBE PAIR
* 25 ps ramps through 45 ohm into the 200 fF pads give 28 ps (10-90) at the pads at tt.
vsrc_t src_t 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
vsrc_c src_c 0 pulse({vdd} 0 0 25p 25p 100p 250p)
rsrc_t src_t in_t {45*rpass}
rsrc_c src_c in_c {45*rpass}
xpad_t in_t 0 pad_esd
xpad_c in_c 0 pad_esd

* STROBE PATH
* The delay line is left out. Its input load stays on the strobe net, and
* rx_ckgen is driven straight from rx_strobe.
xstrobe in_t in_c strobe vdd_rx 0 rx_strobe
cdline strobe 0 {1.5f*cpass}   ; rx_dline input inverter of 2+2 fins
xckgen strobe ck_e ck_o vdd_rx 0 rx_ckgen
cload_e ck_e 0 {2f*cpass}   ; StrongARM clock input
cload_o ck_o 0 {2f*cpass}   ; StrongARM clock input

.csparam half={vdd/2}

.control
tran 0.25p 2.5n

* DUTY OVER SIX PERIODS
* duty_ps is the E-to-O sampling interval less half a period, strobe_duty_ps
* is (high - low)/2 of the strobe net.
let k = 3
let split = 0
let spread = 0
while k < 9
  let next = k + 1
  meas tran e_up_s when v(ck_e)=$&half rise=$&k
  meas tran o_up_s when v(ck_o)=$&half rise=$&k
  meas tran e_next_s when v(ck_e)=$&half rise=$&next
  meas tran s_up_s when v(strobe)=$&half rise=$&k
  meas tran s_down_s when v(strobe)=$&half fall=$&k
  meas tran s_next_s when v(strobe)=$&half rise=$&next
  let split = split + (o_up_s - e_up_s) - (e_next_s - o_up_s)
  let spread = spread + (s_down_s - s_up_s) - (s_next_s - s_down_s)
  let k = k + 1
end

* DELAY
let vdiff = v(in_t)-v(in_c)
meas tran delay_s trig vdiff val=0 rise=4 targ v(ck_e) val=$&half rise=4

let duty_ps = split/12*1e12
let strobe_duty_ps = spread/12*1e12
let delay_ps = delay_s*1e12
print duty_ps strobe_duty_ps delay_ps
echo DESMO_DONE
.endc
.end
