.subckt rx_slicer in ref ck q qb vdd vss

* CLOCK INVERTER
nck_p ckb ck vdd vdd pmos_lvt nfin=6 l=20n ; ckb within a few ps of ck
nck_n ckb ck vss vss nmos_lvt nfin=4 l=20n ; ckb within a few ps of ck

* NMOS STRONGARM
ntail_n tail_n ck vss vss nmos_lvt nfin=4 l=20n ; current limit near 0.9 vdd, offset
nin_n x_in in tail_n vss nmos_lvt nfin=6 l=20n ; lvt holds gm/Id up near 0.9 vdd
nref_n x_ref ref tail_n vss nmos_lvt nfin=6 l=20n ; matches nin_n
nlat_n_in out_in out_ref x_in vss nmos_lvt nfin=4 l=20n ; fast regeneration, latch offset
nlat_n_ref out_ref out_in x_ref vss nmos_lvt nfin=4 l=20n ; matches nlat_n_in
nlat_p_in out_in out_ref vdd vdd pmos_lvt nfin=2 l=20n ; holds the high side only
nlat_p_ref out_ref out_in vdd vdd pmos_lvt nfin=2 l=20n ; matches nlat_p_in
nrst_out_in out_in ck vdd vdd pmos_lvt nfin=1 l=20n ; reset within half a period
nrst_out_ref out_ref ck vdd vdd pmos_lvt nfin=1 l=20n ; reset within half a period
nrst_x_in x_in ck vdd vdd pmos_lvt nfin=1 l=20n ; reset within half a period
nrst_x_ref x_ref ck vdd vdd pmos_lvt nfin=1 l=20n ; reset within half a period

* PMOS PREAMP
* y_in and y_ref charge from vss through the PMOS pair, and each pulls down the
* opposite x node. The latch then still sees the input when in and ref sit
* below the NMOS threshold, which the NMOS pair alone cannot do near 0.1 vdd.
ntail_p tail_p ckb vdd vdd pmos_lvt nfin=4 l=20n ; current limit near 0.1 vdd, offset
nin_p y_in in tail_p vdd pmos_lvt nfin=6 l=20n ; lvt holds gm/Id up near 0.1 vdd
nref_p y_ref ref tail_p vdd pmos_lvt nfin=6 l=20n ; matches nin_p
nrst_y_in y_in ckb vss vss nmos_lvt nfin=1 l=20n ; reset within half a period
nrst_y_ref y_ref ckb vss vss nmos_lvt nfin=1 l=20n ; reset within half a period
ninj_in x_in y_ref vss vss nmos_slvt nfin=6 l=20n ; slvt, conducts early on the y ramp
ninj_ref x_ref y_in vss vss nmos_slvt nfin=6 l=20n ; matches ninj_in

* SR LATCH
* The falling out node drives its PMOS directly and the opposite NMOS through an
* inverter, so q and qb both move within two gates of the decision.
nbuf_p_in dec_in out_in vdd vdd pmos_lvt nfin=2 l=20n ; light load on out_in
nbuf_n_in dec_in out_in vss vss nmos_lvt nfin=2 l=20n ; light load on out_in
nbuf_p_ref dec_ref out_ref vdd vdd pmos_lvt nfin=2 l=20n ; matches nbuf_p_in
nbuf_n_ref dec_ref out_ref vss vss nmos_lvt nfin=2 l=20n ; matches nbuf_n_in
nset_p q out_in vdd vdd pmos_lvt nfin=3 l=20n ; 1 fF load, overrides the keeper
nset_n qb dec_in vss vss nmos_lvt nfin=3 l=20n ; 1 fF load, overrides the keeper
nclr_p qb out_ref vdd vdd pmos_lvt nfin=3 l=20n ; matches nset_p
nclr_n q dec_ref vss vss nmos_lvt nfin=3 l=20n ; matches nset_n
nkeep_p_q q qb vdd vdd pmos_lvt nfin=1 l=20n ; keeper, minimum
nkeep_n_q q qb vss vss nmos_lvt nfin=1 l=20n ; keeper, minimum
nkeep_p_qb qb q vdd vdd pmos_lvt nfin=1 l=20n ; keeper, minimum
nkeep_n_qb qb q vss vss nmos_lvt nfin=1 l=20n ; keeper, minimum

* WIRE LOADS
cw_ckb ckb vss {0.15f*wire*cpass}
cw_tail_n tail_n vss {0.15f*wire*cpass}
cw_tail_p tail_p vss {0.15f*wire*cpass}
cw_x_in x_in vss {0.15f*wire*cpass}
cw_x_ref x_ref vss {0.15f*wire*cpass}
cw_y_in y_in vss {0.15f*wire*cpass}
cw_y_ref y_ref vss {0.15f*wire*cpass}
cw_out_in out_in vss {0.15f*wire*cpass}
cw_out_ref out_ref vss {0.15f*wire*cpass}
cw_dec_in dec_in vss {0.15f*wire*cpass}
cw_dec_ref dec_ref vss {0.15f*wire*cpass}

.ends rx_slicer
