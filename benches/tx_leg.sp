tx_leg unit leg, resistance against output voltage and edges
.include spice/tx_leg.sp

vtx vdd_tx 0 {vdd}

* STATIC LEG
* The output is forced and swept, the input held at a rail.
vstatic static 0 0
rstatic static in_dc 200
xleg_dc in_dc out_dc vdd_tx 0 tx_leg
vforce out_dc 0 0.35

* SWITCHING LEG
* The source stands in for a tx_ser4 output (200 ohm, 20 ps ramps). The load is
* the leg's seventh of the pad: 7 x 45 ohm to mid-rail for the line, and
* 200 fF / 7 of pad capacitance.
vsrc src 0 pulse(0 {vdd} 100p 20p 20p 280p 600p)
rsrc src in 200
xleg in out vdd_tx 0 tx_leg
vmid mid 0 {vdd/2}
rload out mid 315
cload out 0 {200f/7*cpass}

.control
* PULL-DOWN
dc vforce 0.1 0.6 0.05
let ipd = -i(vforce)
let rleg_pd = v(out_dc)/ipd
let rser_pd = (v(out_dc)-v(xleg_dc.drain))/ipd

* PULL-UP
alter vstatic dc=$&v(vdd_tx)[0]
dc vforce 0.1 0.6 0.05
let ipu = i(vforce)
let rleg_pu = (v(vdd_tx)-v(out_dc))/ipu
let rser_pu = (v(xleg_dc.drain)-v(out_dc))/ipu

* RESISTANCE FIGURES
let pd_100mv = dc1.rleg_pd[0]
let pd_200mv = dc1.rleg_pd[2]
let pd_300mv = dc1.rleg_pd[4]
let pd_400mv = dc1.rleg_pd[6]
let pd_500mv = dc1.rleg_pd[8]
let pd_600mv = dc1.rleg_pd[10]
let pu_100mv = rleg_pu[0]
let pu_200mv = rleg_pu[2]
let pu_300mv = rleg_pu[4]
let pu_400mv = rleg_pu[6]
let pu_500mv = rleg_pu[8]
let pu_600mv = rleg_pu[10]
print pd_100mv pd_200mv pd_300mv pd_400mv pd_500mv pd_600mv
print pu_100mv pu_200mv pu_300mv pu_400mv pu_500mv pu_600mv

* Spread is (max - min) / mean over 0.1 to 0.6 V, the rest at 0.35 V.
let pd_spread_pct = 100*(vecmax(dc1.rleg_pd)-vecmin(dc1.rleg_pd))/mean(dc1.rleg_pd)
let pu_spread_pct = 100*(vecmax(rleg_pu)-vecmin(rleg_pu))/mean(rleg_pu)
let pd_r_share_pct = 100*dc1.rser_pd[5]/dc1.rleg_pd[5]
let pu_r_share_pct = 100*rser_pu[5]/rleg_pu[5]
let pu_pd_mismatch_pct = 100*(rleg_pu[5]-dc1.rleg_pd[5])/dc1.rleg_pd[5]
print pd_spread_pct pu_spread_pct pd_r_share_pct pu_r_share_pct pu_pd_mismatch_pct

* EDGES
tran 0.25p 700p
meas tran out_low find v(out) at=95p
meas tran out_high find v(out) at=395p
let out_half = (out_low+out_high)/2
let out_20 = out_low+0.2*(out_high-out_low)
let out_80 = out_low+0.8*(out_high-out_low)
let src_half = v(vdd_tx)[0]/2
meas tran t_src_rise when v(src)=$&src_half rise=1
meas tran t_src_fall when v(src)=$&src_half fall=1
meas tran t_out_rise when v(out)=$&out_half rise=1
meas tran t_out_fall when v(out)=$&out_half fall=1
meas tran t20_rise when v(out)=$&out_20 rise=1
meas tran t80_rise when v(out)=$&out_80 rise=1
meas tran t80_fall when v(out)=$&out_80 fall=1
meas tran t20_fall when v(out)=$&out_20 fall=1
meas tran q_in integ i(vsrc) from=90p to=350p
let delay_rise_ps = 1e12*(t_out_rise-t_src_rise)
let delay_fall_ps = 1e12*(t_out_fall-t_src_fall)
let rise_ps = 1e12*(t80_rise-t20_rise)
let fall_ps = 1e12*(t20_fall-t80_fall)
let cin_ff = -1e15*q_in/v(vdd_tx)[0]
print delay_rise_ps delay_fall_ps rise_ps fall_ps cin_ff
echo DESMO_DONE
.endc
.end
