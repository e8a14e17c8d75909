.subckt rx_ckgen in ck_e ck_o vdd vss

* SPLIT
np_split x_c in vdd vdd pmos_slvt nfin=3 l=20n   ; delay matched to the pass gate
nn_split x_c in vss vss nmos_slvt nfin=3 l=20n   ; delay matched to the pass gate
np_pass y_t vss in vdd pmos_slvt nfin=2 l=20n   ; always on, holds the input load under 2 fF
nn_pass y_t vdd in vss nmos_slvt nfin=2 l=20n   ; always on, holds the input load under 2 fF

* CROSS PAIR
np_x_t y_t x_c vdd vdd pmos_slvt nfin=1 l=20n   ; weaker than the pass gate
nn_x_t y_t x_c vss vss nmos_slvt nfin=1 l=20n   ; weaker than the pass gate
np_x_c x_c y_t vdd vdd pmos_slvt nfin=1 l=20n   ; weaker than the split inverter
nn_x_c x_c y_t vss vss nmos_slvt nfin=1 l=20n   ; weaker than the split inverter

* SLICER CLOCK DRIVERS
np_e ck_e x_c vdd vdd pmos_slvt nfin=5 l=20n   ; 2 fF in about 9 ps at tt
nn_e ck_e x_c vss vss nmos_slvt nfin=5 l=20n   ; 5:5 centres both skews
np_o ck_o y_t vdd vdd pmos_slvt nfin=5 l=20n   ; same as ck_e
nn_o ck_o y_t vss vss nmos_slvt nfin=5 l=20n   ; same as ck_e

cw_x_c x_c vss {0.15f*wire*cpass}
cw_y_t y_t vss {0.15f*wire*cpass}
.ends rx_ckgen
