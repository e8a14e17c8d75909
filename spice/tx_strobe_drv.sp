.subckt tx_strobe_drv in_t in_c pad_t pad_c vdd vss

* TRUE SIDE
xleg_t0 in_t pad_t vdd vss tx_leg
xleg_t1 in_t pad_t vdd vss tx_leg
xleg_t2 in_t pad_t vdd vss tx_leg
xleg_t3 in_t pad_t vdd vss tx_leg
xleg_t4 in_t pad_t vdd vss tx_leg
xleg_t5 in_t pad_t vdd vss tx_leg
xleg_t6 in_t pad_t vdd vss tx_leg

* COMPLEMENT SIDE
xleg_c0 in_c pad_c vdd vss tx_leg
xleg_c1 in_c pad_c vdd vss tx_leg
xleg_c2 in_c pad_c vdd vss tx_leg
xleg_c3 in_c pad_c vdd vss tx_leg
xleg_c4 in_c pad_c vdd vss tx_leg
xleg_c5 in_c pad_c vdd vss tx_leg
xleg_c6 in_c pad_c vdd vss tx_leg
.ends
