.subckt rx_vref_dac d0 d1 d2 d3 d4 d5 d6 vref vdd vss

* BIT SWITCHES
xbit0 d0 leg0 vdd vss rx_vref_dac_bit
xbit1 d1 leg1 vdd vss rx_vref_dac_bit
xbit2 d2 leg2 vdd vss rx_vref_dac_bit
xbit3 d3 leg3 vdd vss rx_vref_dac_bit
xbit4 d4 leg4 vdd vss rx_vref_dac_bit
xbit5 d5 leg5 vdd vss rx_vref_dac_bit
xbit6 d6 leg6 vdd vss rx_vref_dac_bit

* R-2R LADDER
* Every leg resistor is 2R less the switch on-resistance (about 260 ohm at tt),
* so the leg totals stay at 2R and the steps stay binary.
rleg0 leg0 node0 {15.74k*rpass} ; 2R less the switch
rleg1 leg1 node1 {15.74k*rpass} ; 2R less the switch
rleg2 leg2 node2 {15.74k*rpass} ; 2R less the switch
rleg3 leg3 node3 {15.74k*rpass} ; 2R less the switch
rleg4 leg4 node4 {15.74k*rpass} ; 2R less the switch
rleg5 leg5 node5 {15.74k*rpass} ; 2R less the switch
rleg6 leg6 vref {15.74k*rpass} ; 2R less the switch
rser1 node0 node1 {8k*rpass} ; R, sets 6.45 kohm at vref for the settling
rser2 node1 node2 {8k*rpass} ; R
rser3 node2 node3 {8k*rpass} ; R
rser4 node3 node4 {8k*rpass} ; R
rser5 node4 node5 {8k*rpass} ; R
rser6 node5 vref {8k*rpass} ; R
rterm node0 term {15.74k*rpass} ; 2R less the switch
nterm term vdd vss vss nmos_lvt nfin=20 l=20n ; same on-resistance as a switch at 0

* RANGE RESISTORS
* These pull the 0 to 127/128 vdd ladder output into 0.1 to 0.9 vdd in steps of 0.8 vdd/127.
rtop vdd vref {64.504k*rpass} ; R/0.1240, sets code 0 at 0.1 vdd
rbottom vref vss {68.840k*rpass} ; R/0.1162, sets code 127 at 0.9 vdd

* DECAP
cdecap vref vss {200f*cpass} ; holds vref against slicer kick-back

* WIRE LOADS
cw_leg0 leg0 vss {0.15f*wire*cpass}
cw_leg1 leg1 vss {0.15f*wire*cpass}
cw_leg2 leg2 vss {0.15f*wire*cpass}
cw_leg3 leg3 vss {0.15f*wire*cpass}
cw_leg4 leg4 vss {0.15f*wire*cpass}
cw_leg5 leg5 vss {0.15f*wire*cpass}
cw_leg6 leg6 vss {0.15f*wire*cpass}
cw_node0 node0 vss {0.15f*wire*cpass}
cw_node1 node1 vss {0.15f*wire*cpass}
cw_node2 node2 vss {0.15f*wire*cpass}
cw_node3 node3 vss {0.15f*wire*cpass}
cw_node4 node4 vss {0.15f*wire*cpass}
cw_node5 node5 vss {0.15f*wire*cpass}
cw_term term vss {0.15f*wire*cpass}

.ends rx_vref_dac

.subckt rx_vref_dac_bit d leg vdd vss
nbuf_p d_b d vdd vdd pmos_lvt nfin=1 l=20n ; static code, minimum
nbuf_n d_b d vss vss nmos_lvt nfin=1 l=20n ; static code, minimum
nsw_p leg d_b vdd vdd pmos_lvt nfin=28 l=20n ; 260 ohm at tt, within 45 ohm of nsw_n at every corner
nsw_n leg d_b vss vss nmos_lvt nfin=20 l=20n ; 260 ohm at tt
cw_d_b d_b vss {0.15f*wire*cpass}
.ends rx_vref_dac_bit
