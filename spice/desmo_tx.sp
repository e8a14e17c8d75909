.subckt desmo_tx ck0 ck90 ck180 ck270
+ b0w0 b0w1 b0w2 b0w3 b1w0 b1w1 b1w2 b1w3 b2w0 b2w1 b2w2 b2w3
+ dq dqs_t dqs_c vdd vss

* CLOCK PHASES
xclkbuf0 ck0 ckb0 vdd vss tx_clkbuf
xclkbuf90 ck90 ckb90 vdd vss tx_clkbuf
xclkbuf180 ck180 ckb180 vdd vss tx_clkbuf
xclkbuf270 ck270 ckb270 vdd vss tx_clkbuf

* SERIALISERS
xser_b0 b0w0 b0w1 b0w2 b0w3 ckb0 ckb90 ckb180 ckb270 b0 vdd vss tx_ser4
xser_b1 b1w0 b1w1 b1w2 b1w3 ckb0 ckb90 ckb180 ckb270 b1 vdd vss tx_ser4
xser_b2 b2w0 b2w1 b2w2 b2w3 ckb0 ckb90 ckb180 ckb270 b2 vdd vss tx_ser4
xser_st vdd vss vdd vss ckb0 ckb90 ckb180 ckb270 st vdd vss tx_ser4 ; 1010, strobe true
xser_sc vss vdd vss vdd ckb0 ckb90 ckb180 ckb270 sc vdd vss tx_ser4 ; 0101, strobe complement

* DRIVERS AND PADS
xdrv b0 b1 b2 dq vdd vss tx_driver
xstb st sc dqs_t dqs_c vdd vss tx_strobe_drv
xpad_dq dq vss pad_esd
xpad_dqs_t dqs_t vss pad_esd
xpad_dqs_c dqs_c vss pad_esd

* WIRE LOADS
cw_ckb0 ckb0 vss {0.15f*wire*cpass}
cw_ckb90 ckb90 vss {0.15f*wire*cpass}
cw_ckb180 ckb180 vss {0.15f*wire*cpass}
cw_ckb270 ckb270 vss {0.15f*wire*cpass}
cw_b0 b0 vss {0.15f*wire*cpass}
cw_b1 b1 vss {0.15f*wire*cpass}
cw_b2 b2 vss {0.15f*wire*cpass}
cw_st st vss {0.15f*wire*cpass}
cw_sc sc vss {0.15f*wire*cpass}
.ends desmo_tx
