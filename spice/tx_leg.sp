.subckt tx_leg in out vdd vss

* PRE-DRIVER
nin_n stage1 in vss vss nmos_lvt nfin=3 l=20n          ; small input, four legs share a bit
nin_p stage1 in vdd vdd pmos_lvt nfin=4 l=20n          ; rise matched to fall
nmid_n stage2 stage1 vss vss nmos_lvt nfin=8 l=20n     ; 2.6x the input stage
nmid_p stage2 stage1 vdd vdd pmos_lvt nfin=10 l=20n    ; rise matched to fall
ngate_n gate stage2 vss vss nmos_lvt nfin=22 l=20n     ; 2.8x, 8 ps edge on the output gate
ngate_p gate stage2 vdd vdd pmos_lvt nfin=28 l=20n     ; rise matched to fall

* OUTPUT STAGE
nout_n drain gate vss vss nmos_lvt nfin=85 l=20n       ; 65 ohm on, 315 ohm with rser
nout_p drain gate vdd vdd pmos_lvt nfin=114 l=20n      ; 65 ohm on, matches the pull-down
rser drain out {250*rpass}                             ; 79% of the leg, for linearity

* WIRE LOADS
cw_stage1 stage1 vss {0.15f*wire*cpass}
cw_stage2 stage2 vss {0.15f*wire*cpass}
cw_gate gate vss {0.15f*wire*cpass}
cw_drain drain vss {0.15f*wire*cpass}
.ends
