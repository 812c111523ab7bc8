* 5-bit retention dac and 3-bit knob tap on one res_high_po string
.subckt retention_dac vdd vss code0 code1 code2 code3 code4 knob0 knob1 knob2 vref vknob

* bit complements, minimum inverters
xinvp_code0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_code0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_code1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_code1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_code2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_code2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_code3 code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_code3 code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_code4 code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_code4 code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_knob0 knob0_n knob0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_knob0 knob0_n knob0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_knob1 knob1_n knob1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_knob1 knob1_n knob1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp_knob2 knob2_n knob2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn_knob2 knob2_n knob2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* string, 120 units of 60 kohm from vss (tap0) to vdd
* w 0.35 at the narrowest width, l 59.4 for 60 kohm with both heads, 250 na at 1.8 v
xunit0 vss tap1 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit1 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit2 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit3 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit4 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit5 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit6 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit7 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit8 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit9 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit10 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit11 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit12 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit13 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit14 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit15 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
* two thirds of a unit below code 0, one unit beside two in series, so code 0 sits at 0.25 v at 1.8 v
xunit16 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit16_low tap16 tap16_mid vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit16_high tap16_mid tap17 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit17 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit18 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit19 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit20 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit21 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit22 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit23 tap23 tap24 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit24 tap24 tap25 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit25 tap25 tap26 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit26 tap26 tap27 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit27 tap27 tap28 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit28 tap28 tap29 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit29 tap29 tap30 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit30 tap30 tap31 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit31 tap31 tap32 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit32 tap32 tap33 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit33 tap33 tap34 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit34 tap34 tap35 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit35 tap35 tap36 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit36 tap36 tap37 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit37 tap37 tap38 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit38 tap38 tap39 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit39 tap39 tap40 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit40 tap40 tap41 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit41 tap41 tap42 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit42 tap42 tap43 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit43 tap43 tap44 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit44 tap44 tap45 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit45 tap45 tap46 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit46 tap46 tap47 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit47 tap47 tap48 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit48 tap48 tap49 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit49 tap49 tap50 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit50 tap50 tap51 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit51 tap51 tap52 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit52 tap52 tap53 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit53 tap53 tap54 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit54 tap54 tap55 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit55 tap55 tap56 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit56 tap56 tap57 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit57 tap57 tap58 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit58 tap58 tap59 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit59 tap59 tap60 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit60 tap60 tap61 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit61 tap61 tap62 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit62 tap62 tap63 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit63 tap63 tap64 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit64 tap64 tap65 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit65 tap65 tap66 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit66 tap66 tap67 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit67 tap67 tap68 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit68 tap68 tap69 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit69 tap69 tap70 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit70 tap70 tap71 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit71 tap71 tap72 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit72 tap72 tap73 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit73 tap73 tap74 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit74 tap74 tap75 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit75 tap75 tap76 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit76 tap76 tap77 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit77 tap77 tap78 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit78 tap78 tap79 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit79 tap79 tap80 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit80 tap80 tap81 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit81 tap81 tap82 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit82 tap82 tap83 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit83 tap83 tap84 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit84 tap84 tap85 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit85 tap85 tap86 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit86 tap86 tap87 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit87 tap87 tap88 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit88 tap88 tap89 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit89 tap89 tap90 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit90 tap90 tap91 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit91 tap91 tap92 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit92 tap92 tap93 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit93 tap93 tap94 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit94 tap94 tap95 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit95 tap95 tap96 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit96 tap96 tap97 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit97 tap97 tap98 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit98 tap98 tap99 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit99 tap99 tap100 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit100 tap100 tap101 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit101 tap101 tap102 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit102 tap102 tap103 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit103 tap103 tap104 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit104 tap104 tap105 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit105 tap105 tap106 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit106 tap106 tap107 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit107 tap107 tap108 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit108 tap108 tap109 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit109 tap109 tap110 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit110 tap110 tap111 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit111 tap111 tap112 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit112 tap112 tap113 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit113 tap113 tap114 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit114 tap114 tap115 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit115 tap115 tap116 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit116 tap116 tap117 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit117 tap117 tap118 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit118 tap118 tap119 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit119 tap119 tap120 vss sky130_fd_pr__res_high_po w=0.35 l=59.4
* one third of a unit at the top, three units side by side, so the string stays 120 units long
xunit120_a tap120 vdd vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit120_b tap120 vdd vss sky130_fd_pr__res_high_po w=0.35 l=59.4
xunit120_c tap120 vdd vss sky130_fd_pr__res_high_po w=0.35 l=59.4

* code tree, taps 17 to 48, code0 at the leaves
* minimum nfet switches, since the outputs drive gates only
xsw0_0 tap17 code0_n sw1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_1 tap18 code0 sw1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_2 tap19 code0_n sw1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_3 tap20 code0 sw1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_4 tap21 code0_n sw1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_5 tap22 code0 sw1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_6 tap23 code0_n sw1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_7 tap24 code0 sw1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_8 tap25 code0_n sw1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_9 tap26 code0 sw1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_10 tap27 code0_n sw1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_11 tap28 code0 sw1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_12 tap29 code0_n sw1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_13 tap30 code0 sw1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_14 tap31 code0_n sw1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_15 tap32 code0 sw1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_16 tap33 code0_n sw1_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_17 tap34 code0 sw1_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_18 tap35 code0_n sw1_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_19 tap36 code0 sw1_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_20 tap37 code0_n sw1_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_21 tap38 code0 sw1_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_22 tap39 code0_n sw1_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_23 tap40 code0 sw1_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_24 tap41 code0_n sw1_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_25 tap42 code0 sw1_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_26 tap43 code0_n sw1_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_27 tap44 code0 sw1_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_28 tap45 code0_n sw1_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_29 tap46 code0 sw1_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_30 tap47 code0_n sw1_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw0_31 tap48 code0 sw1_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsw1_0 sw1_0 code1_n sw2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_1 sw1_1 code1 sw2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_2 sw1_2 code1_n sw2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_3 sw1_3 code1 sw2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_4 sw1_4 code1_n sw2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_5 sw1_5 code1 sw2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_6 sw1_6 code1_n sw2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_7 sw1_7 code1 sw2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_8 sw1_8 code1_n sw2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_9 sw1_9 code1 sw2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_10 sw1_10 code1_n sw2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_11 sw1_11 code1 sw2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_12 sw1_12 code1_n sw2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_13 sw1_13 code1 sw2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_14 sw1_14 code1_n sw2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1_15 sw1_15 code1 sw2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsw2_0 sw2_0 code2_n sw3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_1 sw2_1 code2 sw3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_2 sw2_2 code2_n sw3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_3 sw2_3 code2 sw3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_4 sw2_4 code2_n sw3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_5 sw2_5 code2 sw3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_6 sw2_6 code2_n sw3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2_7 sw2_7 code2 sw3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsw3_0 sw3_0 code3_n sw4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3_1 sw3_1 code3 sw4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3_2 sw3_2 code3_n sw4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3_3 sw3_3 code3 sw4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsw4_0 sw4_0 code4_n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw4_1 sw4_1 code4 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* knob tree, taps 0 to 7
xkn0_0 vss knob0_n kn1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_1 tap1 knob0 kn1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_2 tap2 knob0_n kn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_3 tap3 knob0 kn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_4 tap4 knob0_n kn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_5 tap5 knob0 kn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_6 tap6 knob0_n kn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn0_7 tap7 knob0 kn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xkn1_0 kn1_0 knob1_n kn2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn1_1 kn1_1 knob1 kn2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn1_2 kn1_2 knob1_n kn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn1_3 kn1_3 knob1 kn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xkn2_0 kn2_0 knob2_n vknob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn2_1 kn2_1 knob2 vknob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends retention_dac
