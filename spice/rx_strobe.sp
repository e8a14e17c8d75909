.subckt rx_strobe in_t in_c out vdd vss

* INPUT INVERTERS
* slvt throughout keeps the delay, and with it the supply-step jump, short.
np_in_t a_c in_t vdd vdd pmos_slvt nfin=6 l=20n   ; 6:4 trips near vdd/2
nn_in_t a_c in_t vss vss nmos_slvt nfin=4 l=20n   ; sharp a_c into the output stage
np_in_c a_t in_c vdd vdd pmos_slvt nfin=6 l=20n   ; same as the in_t side
nn_in_c a_t in_c vss vss nmos_slvt nfin=4 l=20n   ; same as the in_t side

* OUTPUT STAGE
* out is driven from both pads at once, from a_c by the output stage and from a_t
* through the mirror and y_t, so each input inverter sets about half of every edge.
* Keep cross pairs off a_c, a_t and out. A latch lets the pad that drives its node
* directly weigh more and adds mismatch of its own, so the receiver has almost no
* hysteresis.
np_out out a_c vdd vdd pmos_slvt nfin=5 l=20n      ; 5:4 evens rise and fall
nn_out out a_c vss vss nmos_slvt nfin=4 l=20n      ; 1.5 fF in about 5 ps at tt with y_t
np_mirror b_c a_t vdd vdd pmos_slvt nfin=4 l=20n   ; 4:4 centres the duty at ss
nn_mirror b_c a_t vss vss nmos_slvt nfin=4 l=20n   ; 4:4 centres the duty at ss
np_y_t out b_c vdd vdd pmos_slvt nfin=3 l=20n      ; 3:3 against 5:4 weighs both pads alike
nn_y_t out b_c vss vss nmos_slvt nfin=3 l=20n      ; 3:3 against 5:4 weighs both pads alike

cw_a_t a_t vss {0.15f*wire*cpass}
cw_a_c a_c vss {0.15f*wire*cpass}
cw_b_c b_c vss {0.15f*wire*cpass}
.ends rx_strobe
