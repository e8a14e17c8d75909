.subckt rx_dline in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* CODE COMPLEMENTS
* Each bit's PMOS switches must turn over with its NMOS switches, because a switch pair that
* is half on during a code change kicks the taps and can drop a strobe pulse in flight.
nbar0_n d0b d0 vss vss nmos_lvt nfin=1 l=20n ; 2 fins of switch gate
nbar0_p d0b d0 vdd vdd pmos_lvt nfin=1 l=20n ; as nbar0_n
nbar1_n d1b d1 vss vss nmos_lvt nfin=1 l=20n ; 4 fins of switch gate
nbar1_p d1b d1 vdd vdd pmos_lvt nfin=1 l=20n ; as nbar1_n
nbar2_n d2b d2 vss vss nmos_lvt nfin=1 l=20n ; 8 fins of switch gate
nbar2_p d2b d2 vdd vdd pmos_lvt nfin=1 l=20n ; as nbar2_n
nbar3_n d3b d3 vss vss nmos_lvt nfin=1 l=20n ; 16 fins of switch gate
nbar3_p d3b d3 vdd vdd pmos_lvt nfin=1 l=20n ; as nbar3_n
nbar4_n d4b d4 vss vss nmos_lvt nfin=2 l=20n ; 32 fins of switch gate
nbar4_p d4b d4 vdd vdd pmos_lvt nfin=2 l=20n ; as nbar4_n
nbar5_n d5b d5 vss vss nmos_lvt nfin=4 l=20n ; 64 fins of switch gate
nbar5_p d5b d5 vdd vdd pmos_lvt nfin=5 l=20n ; as nbar5_n
nbar6_n d6b d6 vss vss nmos_lvt nfin=8 l=20n ; 128 fins of switch gate, turns over in about 30 ps as d6 does
nbar6_p d6b d6 vdd vdd pmos_lvt nfin=10 l=20n ; as nbar6_n

* INPUT BUFFER
nlead_n lead in vss vss nmos_lvt nfin=4 l=20n ; same as a tap, so tap0 sees a tap edge
nlead_p lead in vdd vdd pmos_lvt nfin=5 l=20n ; same as a tap

* TAPS
* Bits 6, 5 and 4 load every tap with 4, 2 and 1 units, so a code step changes each tap by
* one unit at most. Bits 3 to 0 are single units on separate taps, half of each bit on even
* taps and half on odd taps, so they slow the rising and falling edges alike.
ntap0_n tap0 lead vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap0_p tap0 lead vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload0_6 tap0 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload0_5 tap0 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload0_4 tap0 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload0_0 tap0 d0 d0b vdd vss rx_dline_load units=1 ; bit 0

ntap1_n tap1 tap0 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap1_p tap1 tap0 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload1_6 tap1 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload1_5 tap1 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload1_4 tap1 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload1_3 tap1 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap2_n tap2 tap1 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap2_p tap2 tap1 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload2_6 tap2 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload2_5 tap2 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload2_4 tap2 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload2_2 tap2 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap3_n tap3 tap2 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap3_p tap3 tap2 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload3_6 tap3 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload3_5 tap3 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload3_4 tap3 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload3_3 tap3 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap4_n tap4 tap3 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap4_p tap4 tap3 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload4_6 tap4 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload4_5 tap4 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload4_4 tap4 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload4_1 tap4 d1 d1b vdd vss rx_dline_load units=1 ; bit 1

ntap5_n tap5 tap4 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap5_p tap5 tap4 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload5_6 tap5 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload5_5 tap5 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload5_4 tap5 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload5_3 tap5 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap6_n tap6 tap5 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap6_p tap6 tap5 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload6_6 tap6 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload6_5 tap6 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload6_4 tap6 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload6_2 tap6 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap7_n tap7 tap6 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap7_p tap7 tap6 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload7_6 tap7 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload7_5 tap7 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload7_4 tap7 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload7_3 tap7 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap8_n tap8 tap7 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap8_p tap8 tap7 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload8_6 tap8 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload8_5 tap8 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload8_4 tap8 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload8_3 tap8 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap9_n tap9 tap8 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap9_p tap9 tap8 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload9_6 tap9 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload9_5 tap9 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload9_4 tap9 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload9_2 tap9 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap10_n tap10 tap9 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap10_p tap10 tap9 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload10_6 tap10 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload10_5 tap10 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload10_4 tap10 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload10_3 tap10 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap11_n tap11 tap10 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap11_p tap11 tap10 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload11_6 tap11 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload11_5 tap11 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload11_4 tap11 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload11_1 tap11 d1 d1b vdd vss rx_dline_load units=1 ; bit 1

ntap12_n tap12 tap11 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap12_p tap12 tap11 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload12_6 tap12 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload12_5 tap12 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload12_4 tap12 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload12_3 tap12 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap13_n tap13 tap12 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap13_p tap13 tap12 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload13_6 tap13 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload13_5 tap13 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload13_4 tap13 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload13_2 tap13 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap14_n tap14 tap13 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap14_p tap14 tap13 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload14_6 tap14 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload14_5 tap14 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload14_4 tap14 d4 d4b vdd vss rx_dline_load units=1 ; bit 4
xload14_3 tap14 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap15_n tap15 tap14 vss vss nmos_lvt nfin=4 l=20n ; 2.3 ps a unit at ff
ntap15_p tap15 tap14 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload15_6 tap15 d6 d6b vdd vss rx_dline_load units=4 ; bit 6
xload15_5 tap15 d5 d5b vdd vss rx_dline_load units=2 ; bit 5
xload15_4 tap15 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

* OUTPUT
nout_n out tap15 vss vss nmos_lvt nfin=4 l=20n ; 2 fF of rx_ckgen input, 18 ps edges at tt
nout_p out tap15 vdd vdd pmos_lvt nfin=5 l=20n ; as a tap

* WIRE LOADS
cw_lead lead vss {0.15f*wire*cpass}
cw_tap0 tap0 vss {0.15f*wire*cpass}
cw_tap1 tap1 vss {0.15f*wire*cpass}
cw_tap2 tap2 vss {0.15f*wire*cpass}
cw_tap3 tap3 vss {0.15f*wire*cpass}
cw_tap4 tap4 vss {0.15f*wire*cpass}
cw_tap5 tap5 vss {0.15f*wire*cpass}
cw_tap6 tap6 vss {0.15f*wire*cpass}
cw_tap7 tap7 vss {0.15f*wire*cpass}
cw_tap8 tap8 vss {0.15f*wire*cpass}
cw_tap9 tap9 vss {0.15f*wire*cpass}
cw_tap10 tap10 vss {0.15f*wire*cpass}
cw_tap11 tap11 vss {0.15f*wire*cpass}
cw_tap12 tap12 vss {0.15f*wire*cpass}
cw_tap13 tap13 vss {0.15f*wire*cpass}
cw_tap14 tap14 vss {0.15f*wire*cpass}
cw_tap15 tap15 vss {0.15f*wire*cpass}
cw_d0b d0b vss {0.15f*wire*cpass}
cw_d1b d1b vss {0.15f*wire*cpass}
cw_d2b d2b vss {0.15f*wire*cpass}
cw_d3b d3b vss {0.15f*wire*cpass}
cw_d4b d4b vss {0.15f*wire*cpass}
cw_d5b d5b vss {0.15f*wire*cpass}
cw_d6b d6b vss {0.15f*wire*cpass}
.ends

.subckt rx_dline_load tap on off vdd vss units=1
nsw_n tap on cap vss nmos_lvt nfin={2*units} l=20n ; 2 fins a unit, switch RC well inside the tap edge
nsw_p tap off cap vdd pmos_lvt nfin={2*units} l=20n ; as nsw_n, full swing on cap
ncap_n vss cap vss vss nmos_lvt nfin={6*units} l=20n ; 6 fins a unit, inverted over the upper part of the swing
ncap_p vdd cap vdd vdd pmos_lvt nfin={6*units} l=20n ; 6 fins a unit, inverted over the lower part
rleak cap vss {1g*rpass} ; DC path for cap while the switch is open

* A slot of n units stands for n unit cells, so its cap net carries n unit wire loads. With a
* single 0.15 fF the small bits would weigh more per unit than the large ones.
cw_cap cap vss {0.15f*wire*cpass}
cwx_cap cap vss {0.15f*(units-1)*wire*cpass}
.ends
