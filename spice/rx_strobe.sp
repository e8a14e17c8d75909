.subckt rx_strobe in_t in_c out vdd vss

* INPUT INVERTERS
* slvt throughout keeps the delay, and with it the supply-step jump, short.
np_in_t a_c in_t vdd vdd pmos_slvt nfin=6 l=20n   ; 6:4 nulls the duty error at tt
nn_in_t a_c in_t vss vss nmos_slvt nfin=4 l=20n   ; sharp a_c into the output stage
np_in_c a_t in_c vdd vdd pmos_slvt nfin=6 l=20n   ; same as the in_t side
nn_in_c a_t in_c vss vss nmos_slvt nfin=4 l=20n   ; same as the in_t side

* FIRST CROSS PAIR
np_x_t a_t a_c vdd vdd pmos_slvt nfin=1 l=20n   ; a quarter of the input inverter
nn_x_t a_t a_c vss vss nmos_slvt nfin=1 l=20n   ; a quarter of the input inverter
np_x_c a_c a_t vdd vdd pmos_slvt nfin=1 l=20n   ; a quarter of the input inverter
nn_x_c a_c a_t vss vss nmos_slvt nfin=1 l=20n   ; a quarter of the input inverter

* OUTPUT STAGE
* The mirror inverter drives no load of its own. It loads a_t like a_c and
* gives the second cross pair its complement.
np_out out a_c vdd vdd pmos_slvt nfin=5 l=20n   ; 5:4 evens rise and fall
nn_out out a_c vss vss nmos_slvt nfin=4 l=20n   ; 1.5 fF in about 6 ps at tt
np_mirror b_c a_t vdd vdd pmos_slvt nfin=5 l=20n   ; copy of the output stage
nn_mirror b_c a_t vss vss nmos_slvt nfin=4 l=20n   ; copy of the output stage

* SECOND CROSS PAIR
np_y_t out b_c vdd vdd pmos_slvt nfin=2 l=20n   ; half the output stage
nn_y_t out b_c vss vss nmos_slvt nfin=2 l=20n   ; half the output stage
np_y_c b_c out vdd vdd pmos_slvt nfin=2 l=20n   ; half the output stage
nn_y_c b_c out vss vss nmos_slvt nfin=2 l=20n   ; half the output stage

cw_a_t a_t vss {0.15f*wire*cpass}
cw_a_c a_c vss {0.15f*wire*cpass}
cw_b_c b_c vss {0.15f*wire*cpass}
.ends rx_strobe
