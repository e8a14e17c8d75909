.subckt tx_driver b0 b1 b2 pad vdd vss

* CODE LEGS
xleg_b0 b0 pad vdd vss tx_leg
xleg_b1_0 b1 pad vdd vss tx_leg
xleg_b1_1 b1 pad vdd vss tx_leg
xleg_b2_0 b2 pad vdd vss tx_leg
xleg_b2_1 b2 pad vdd vss tx_leg
xleg_b2_2 b2 pad vdd vss tx_leg
xleg_b2_3 b2 pad vdd vss tx_leg

* SPARE LEGS
* Every bit drives four leg inputs, so b0 and b1 carry spare legs whose outputs
* stay open. The spares of one bit switch together, so their outputs share a net.
xspare_b0_0 b0 spare_b0 vdd vss tx_leg
xspare_b0_1 b0 spare_b0 vdd vss tx_leg
xspare_b0_2 b0 spare_b0 vdd vss tx_leg
xspare_b1_0 b1 spare_b1 vdd vss tx_leg
xspare_b1_1 b1 spare_b1 vdd vss tx_leg

* WIRE LOADS
cw_spare_b0 spare_b0 vss {0.15f*wire*cpass}
cw_spare_b1 spare_b1 vss {0.15f*wire*cpass}
.ends
