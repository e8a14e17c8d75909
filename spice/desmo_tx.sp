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

* DECOUPLING
* Sized against the package's 0.1 ohm and 100 pH. The resonance sits at 0.71 GHz, clear of the
* 2 GHz clock, with sqrt(L/C) = 0.45 ohm and Q 4.5 before the package's own loss. With two-level drive at tt the worst UI draws
* 0.25 pC over the 7.6 mA mean (0.5 mV here), the data moves that mean by up to 1.8 mA over four
* UI (0.8 mV through 0.45 ohm), and the mean drops 0.76 mV across the R. The droop stays within
* 0.5% of vdd at every corner; ff, with cpass at 0.8 and 39 mA peaks, comes closest.
cdecap vdd vss {500p*cpass}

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
