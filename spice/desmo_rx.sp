.subckt desmo_rx dq dqs_t dqs_c
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6
+ vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ q_e qb_e q_o qb_o vdd vss

* PADS
xpad_dq dq vss pad_esd
xpad_dqs_t dqs_t vss pad_esd
xpad_dqs_c dqs_c vss pad_esd

* STROBE PATH
xstrobe dqs_t dqs_c stb vdd vss rx_strobe
xdline stb dly dl0 dl1 dl2 dl3 dl4 dl5 dl6 vdd vss rx_dline
xckgen dly ck_e ck_o vdd vss rx_ckgen

* REFERENCES
xdac_e ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vss rx_vref_dac
xdac_o vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_o vdd vss rx_vref_dac

* SLICERS
xslicer_e dq vref_e ck_e q_e qb_e vdd vss rx_slicer
xslicer_o dq vref_o ck_o q_o qb_o vdd vss rx_slicer

* DECOUPLING
* The receiver draws 0.33 mA and 0.04 pC a UI, so the package's resonance sets the size: 1.6 GHz,
* clear of the strobe's 4 and 8 GHz current, with under 0.1 mV of droop at vdd.
cdecap vdd vss {100p*cpass}

* WIRE LOADS
cw_stb stb vss {0.15f*wire*cpass}
cw_dly dly vss {0.15f*wire*cpass}
cw_ck_e ck_e vss {0.15f*wire*cpass}
cw_ck_o ck_o vss {0.15f*wire*cpass}
cw_vref_e vref_e vss {0.15f*wire*cpass}
cw_vref_o vref_o vss {0.15f*wire*cpass}
.ends desmo_rx
