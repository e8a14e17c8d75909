.subckt tx_clkbuf in out vdd vss
nn_in mid in vss vss nmos_lvt nfin=3 l=20n ; light load on the 50 ohm source
np_in mid in vdd vdd pmos_lvt nfin=4 l=20n ; p/n 4:3 puts the threshold at vdd/2
nn_out out mid vss vss nmos_lvt nfin=8 l=20n ; five serialisers, edges under 15 ps
np_out out mid vdd vdd pmos_lvt nfin=10 l=20n ; matches the pull-down
cw_mid mid vss {0.15f*wire*cpass}
.ends
