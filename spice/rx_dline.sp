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
* Bits 6 and 5 load every tap with 2 and 1 units and bit 4 every other pair of taps, so a code
* step changes each tap by one unit at most. A tap carries at most 4 units, and its edge stays
* well inside the strobe's 125 ps pulse at ss with doubled wire loads, where 16 taps of 8 units
* narrowed the pulse along the line until the top codes lost it. Bits 3 to 0 are single units on
* the other taps, half of each bit on even taps and half on odd taps, so they slow the rising
* and falling edges alike.
ntap0_n tap0 lead vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap0_p tap0 lead vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload0_6 tap0 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload0_5 tap0 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload0_4 tap0 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap1_n tap1 tap0 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap1_p tap1 tap0 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload1_6 tap1 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload1_5 tap1 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload1_3 tap1 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap2_n tap2 tap1 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap2_p tap2 tap1 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload2_6 tap2 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload2_5 tap2 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload2_3 tap2 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap3_n tap3 tap2 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap3_p tap3 tap2 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload3_6 tap3 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload3_5 tap3 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload3_4 tap3 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap4_n tap4 tap3 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap4_p tap4 tap3 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload4_6 tap4 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload4_5 tap4 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload4_4 tap4 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap5_n tap5 tap4 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap5_p tap5 tap4 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload5_6 tap5 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload5_5 tap5 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload5_2 tap5 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap6_n tap6 tap5 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap6_p tap6 tap5 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload6_6 tap6 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload6_5 tap6 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload6_2 tap6 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap7_n tap7 tap6 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap7_p tap7 tap6 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload7_6 tap7 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload7_5 tap7 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload7_4 tap7 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap8_n tap8 tap7 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap8_p tap8 tap7 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload8_6 tap8 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload8_5 tap8 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload8_4 tap8 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap9_n tap9 tap8 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap9_p tap9 tap8 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload9_6 tap9 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload9_5 tap9 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload9_3 tap9 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap10_n tap10 tap9 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap10_p tap10 tap9 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload10_6 tap10 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload10_5 tap10 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload10_3 tap10 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap11_n tap11 tap10 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap11_p tap11 tap10 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload11_6 tap11 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload11_5 tap11 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload11_4 tap11 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap12_n tap12 tap11 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap12_p tap12 tap11 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload12_6 tap12 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload12_5 tap12 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload12_4 tap12 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap13_n tap13 tap12 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap13_p tap13 tap12 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload13_6 tap13 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload13_5 tap13 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload13_1 tap13 d1 d1b vdd vss rx_dline_load units=1 ; bit 1

ntap14_n tap14 tap13 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap14_p tap14 tap13 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload14_6 tap14 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload14_5 tap14 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload14_1 tap14 d1 d1b vdd vss rx_dline_load units=1 ; bit 1

ntap15_n tap15 tap14 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap15_p tap15 tap14 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload15_6 tap15 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload15_5 tap15 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload15_4 tap15 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap16_n tap16 tap15 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap16_p tap16 tap15 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload16_6 tap16 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload16_5 tap16 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload16_4 tap16 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap17_n tap17 tap16 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap17_p tap17 tap16 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload17_6 tap17 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload17_5 tap17 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload17_3 tap17 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap18_n tap18 tap17 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap18_p tap18 tap17 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload18_6 tap18 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload18_5 tap18 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload18_3 tap18 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap19_n tap19 tap18 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap19_p tap19 tap18 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload19_6 tap19 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload19_5 tap19 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload19_4 tap19 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap20_n tap20 tap19 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap20_p tap20 tap19 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload20_6 tap20 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload20_5 tap20 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload20_4 tap20 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap21_n tap21 tap20 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap21_p tap21 tap20 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload21_6 tap21 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload21_5 tap21 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload21_2 tap21 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap22_n tap22 tap21 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap22_p tap22 tap21 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload22_6 tap22 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload22_5 tap22 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload22_2 tap22 d2 d2b vdd vss rx_dline_load units=1 ; bit 2

ntap23_n tap23 tap22 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap23_p tap23 tap22 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload23_6 tap23 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload23_5 tap23 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload23_4 tap23 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap24_n tap24 tap23 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap24_p tap24 tap23 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload24_6 tap24 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload24_5 tap24 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload24_4 tap24 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap25_n tap25 tap24 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap25_p tap25 tap24 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload25_6 tap25 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload25_5 tap25 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload25_3 tap25 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap26_n tap26 tap25 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap26_p tap26 tap25 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload26_6 tap26 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload26_5 tap26 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload26_3 tap26 d3 d3b vdd vss rx_dline_load units=1 ; bit 3

ntap27_n tap27 tap26 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap27_p tap27 tap26 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload27_6 tap27 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload27_5 tap27 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload27_4 tap27 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap28_n tap28 tap27 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap28_p tap28 tap27 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload28_6 tap28 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload28_5 tap28 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload28_4 tap28 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

ntap29_n tap29 tap28 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap29_p tap29 tap28 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload29_6 tap29 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload29_5 tap29 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload29_0 tap29 d0 d0b vdd vss rx_dline_load units=1 ; bit 0

ntap30_n tap30 tap29 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap30_p tap30 tap29 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload30_6 tap30 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload30_5 tap30 d5 d5b vdd vss rx_dline_load units=1 ; bit 5

ntap31_n tap31 tap30 vss vss nmos_lvt nfin=4 l=20n ; 2.2 ps a unit at ff
ntap31_p tap31 tap30 vdd vdd pmos_lvt nfin=5 l=20n ; one fin more than N, rise matches fall at ss
xload31_6 tap31 d6 d6b vdd vss rx_dline_load units=2 ; bit 6
xload31_5 tap31 d5 d5b vdd vss rx_dline_load units=1 ; bit 5
xload31_4 tap31 d4 d4b vdd vss rx_dline_load units=1 ; bit 4

* OUTPUT
nout_n out tap31 vss vss nmos_lvt nfin=4 l=20n ; 2 fF of rx_ckgen input, 18 ps edges at tt
nout_p out tap31 vdd vdd pmos_lvt nfin=5 l=20n ; as a tap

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
cw_tap16 tap16 vss {0.15f*wire*cpass}
cw_tap17 tap17 vss {0.15f*wire*cpass}
cw_tap18 tap18 vss {0.15f*wire*cpass}
cw_tap19 tap19 vss {0.15f*wire*cpass}
cw_tap20 tap20 vss {0.15f*wire*cpass}
cw_tap21 tap21 vss {0.15f*wire*cpass}
cw_tap22 tap22 vss {0.15f*wire*cpass}
cw_tap23 tap23 vss {0.15f*wire*cpass}
cw_tap24 tap24 vss {0.15f*wire*cpass}
cw_tap25 tap25 vss {0.15f*wire*cpass}
cw_tap26 tap26 vss {0.15f*wire*cpass}
cw_tap27 tap27 vss {0.15f*wire*cpass}
cw_tap28 tap28 vss {0.15f*wire*cpass}
cw_tap29 tap29 vss {0.15f*wire*cpass}
cw_tap30 tap30 vss {0.15f*wire*cpass}
cw_tap31 tap31 vss {0.15f*wire*cpass}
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
