.subckt desmo_slice ck0 ck90 ck180 ck270
+ b0w0 b0w1 b0w2 b0w3 b1w0 b1w1 b1w2 b1w3 b2w0 b2w1 b2w2 b2w3
+ dq_tx dqs_t_tx dqs_c_tx dq_rx dqs_t_rx dqs_c_rx
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6
+ vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ q_e qb_e q_o qb_o vdd_tx vdd_rx vss

xtx ck0 ck90 ck180 ck270
+ b0w0 b0w1 b0w2 b0w3 b1w0 b1w1 b1w2 b1w3 b2w0 b2w1 b2w2 b2w3
+ dq_tx dqs_t_tx dqs_c_tx vdd_tx vss desmo_tx

xrx dq_rx dqs_t_rx dqs_c_rx
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6
+ vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ q_e qb_e q_o qb_o vdd_rx vss desmo_rx
.ends desmo_slice
