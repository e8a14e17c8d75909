rx_ckgen bench
.include spice/rx_ckgen.sp

* SUPPLIES
vrx vdd_rx 0 {vdd}
vdrv vdd_drv 0 {vdd}

* LAST DELAY-LINE STAGE
* 15 ps source edges through 200 ohm into a 4+4 fin inverter give about 12 ps at in at tt.
vsrc src 0 pulse({vdd} 0 0 15p 15p 110p 250p)
rsrc src drv {200*rpass}
np_drv in drv vdd_drv vdd_drv pmos_lvt nfin=4 l=20n
nn_drv in drv 0 0 nmos_lvt nfin=4 l=20n

* CLOCK GENERATOR
xckgen in ck_e ck_o vdd_rx 0 rx_ckgen
cload_e ck_e 0 {2f*cpass}   ; StrongARM clock input
cload_o ck_o 0 {2f*cpass}   ; StrongARM clock input

.csparam rail={vdd}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
tran 0.25p 2.5n

* EDGES
meas tran in_rise_s trig v(in) val=$&low rise=4 targ v(in) val=$&high rise=4
meas tran in_fall_s trig v(in) val=$&high fall=4 targ v(in) val=$&low fall=4
meas tran delay_rise_s trig v(in) val=$&half rise=4 targ v(ck_e) val=$&half rise=4
meas tran delay_fall_s trig v(in) val=$&half fall=4 targ v(ck_e) val=$&half fall=4
meas tran e_rise_s trig v(ck_e) val=$&low rise=4 targ v(ck_e) val=$&high rise=4
meas tran e_fall_s trig v(ck_e) val=$&high fall=4 targ v(ck_e) val=$&low fall=4
meas tran o_rise_s trig v(ck_o) val=$&low rise=4 targ v(ck_o) val=$&high rise=4
meas tran o_fall_s trig v(ck_o) val=$&high fall=4 targ v(ck_o) val=$&low fall=4

* SKEW
* positive when ck_e crosses after ck_o
meas tran skew_rise_s trig v(ck_o) val=$&half fall=4 targ v(ck_e) val=$&half rise=4
meas tran skew_fall_s trig v(ck_o) val=$&half rise=4 targ v(ck_e) val=$&half fall=4

* ENERGY OVER FOUR PERIODS
meas tran charge_c integ i(vrx) from=1.25n to=2.25n

let in_rise_ps = in_rise_s*1e12
let in_fall_ps = in_fall_s*1e12
let delay_ps = (delay_rise_s + delay_fall_s)/2*1e12
let delay_rise_ps = delay_rise_s*1e12
let delay_fall_ps = delay_fall_s*1e12
let e_rise_ps = e_rise_s*1e12
let e_fall_ps = e_fall_s*1e12
let o_rise_ps = o_rise_s*1e12
let o_fall_ps = o_fall_s*1e12
let skew_rise_ps = skew_rise_s*1e12
let skew_fall_ps = skew_fall_s*1e12
let energy_fj = -charge_c*rail/4*1e15
print in_rise_ps in_fall_ps delay_ps delay_rise_ps delay_fall_ps
print e_rise_ps e_fall_ps o_rise_ps o_fall_ps skew_rise_ps skew_fall_ps energy_fj
echo DESMO_DONE
.endc
.end
