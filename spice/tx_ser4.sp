.subckt tx_ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss

* RETIME
* The word must change at ck180 rising. d0 is taken on ck270 rising, d1 and d2 on
* ck0 rising and d3 on ck90 rising, so every flop output settles at least 105 ps
* before its UI and each clock pair carries two flops.
xmaster0 d0 master0 ck90 ck270 vdd vss tx_ser4_latch
xmaster1 d1 master1 ck180 ck0 vdd vss tx_ser4_latch
xmaster2 d2 master2 ck180 ck0 vdd vss tx_ser4_latch
xmaster3 d3 master3 ck270 ck90 vdd vss tx_ser4_latch
xretime0 master0 retime0 ck270 ck90 vdd vss tx_ser4_latch
xretime1 master1 retime1 ck0 ck180 vdd vss tx_ser4_latch
xretime2 master2 retime2 ck0 ck180 vdd vss tx_ser4_latch
xretime3 master3 retime3 ck90 ck270 vdd vss tx_ser4_latch

* 4:1 MUX
xgate0 retime0 mux ck0 ck270 ck180 ck90 vdd vss tx_ser4_gate
xgate1 retime1 mux ck90 ck0 ck270 ck180 vdd vss tx_ser4_gate
xgate2 retime2 mux ck180 ck90 ck0 ck270 vdd vss tx_ser4_gate
xgate3 retime3 mux ck270 ck180 ck90 ck0 vdd vss tx_ser4_gate

* OUTPUT
nn_out q mux vss vss nmos_lvt nfin=3 l=20n ; 3 fF driver input, sharp edges
np_out q mux vdd vdd pmos_lvt nfin=4 l=20n ; matches the pull-down

* WIRE LOADS
cw_master0 master0 vss {0.15f*wire*cpass}
cw_master1 master1 vss {0.15f*wire*cpass}
cw_master2 master2 vss {0.15f*wire*cpass}
cw_master3 master3 vss {0.15f*wire*cpass}
cw_retime0 retime0 vss {0.15f*wire*cpass}
cw_retime1 retime1 vss {0.15f*wire*cpass}
cw_retime2 retime2 vss {0.15f*wire*cpass}
cw_retime3 retime3 vss {0.15f*wire*cpass}
cw_mux mux vss {0.15f*wire*cpass}
.ends

* Static latch, transparent while ck is high. It inverts.
.subckt tx_ser4_latch d q ck ckb vdd vss
nn_pass store ck d vss nmos_lvt nfin=1 l=20n ; minimum clock load
np_pass store ckb d vdd pmos_lvt nfin=1 l=20n ; minimum clock load
nn_out q store vss vss nmos_lvt nfin=1 l=20n ; drives one latch or gate input
np_out q store vdd vdd pmos_lvt nfin=1 l=20n ; drives one latch or gate input
np_keep keep_up q vdd vdd pmos_lvt nfin=1 l=20n ; keeper, off while transparent
np_keep_clock store ck keep_up vdd pmos_lvt nfin=1 l=20n ; keeper, off while transparent
nn_keep_clock store ckb keep_down vss nmos_lvt nfin=1 l=20n ; keeper, off while transparent
nn_keep keep_down q vss vss nmos_lvt nfin=1 l=20n ; keeper, off while transparent
cw_store store vss {0.15f*wire*cpass}
cw_keep_up keep_up vss {0.15f*wire*cpass}
cw_keep_down keep_down vss {0.15f*wire*cpass}
.ends

* Inverter and two series transmission gates onto the mux node. The inner gate
* opens one UI early, so the node between the gates already holds the new bit
* when the outer gate joins it to the mux. No charge left from an earlier word
* reaches the mux, so the output edges do not depend on the data history.
.subckt tx_ser4_gate d x ck_outer ck_inner ckb_outer ckb_inner vdd vss
nn_data drive d vss vss nmos_lvt nfin=2 l=20n ; same as the gates it drives
np_data drive d vdd vdd pmos_lvt nfin=3 l=20n ; p/n 3:2 balances q rise and fall
nn_inner pass ck_inner drive vss nmos_lvt nfin=2 l=20n ; same as the outer gate
np_inner pass ckb_inner drive vdd pmos_lvt nfin=3 l=20n ; same as the outer gate
nn_outer x ck_outer pass vss nmos_lvt nfin=2 l=20n ; 2 fins against the series gate
np_outer x ckb_outer pass vdd pmos_lvt nfin=3 l=20n ; p/n 3:2 balances q rise and fall
cw_drive drive vss {0.15f*wire*cpass}
cw_pass pass vss {0.15f*wire*cpass}
.ends
