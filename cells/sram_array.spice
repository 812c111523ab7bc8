.include bitcell.spice

.subckt sram_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for equal edges
.ends sram_inverter

.subckt sram_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, doubled
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, doubled
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the inverter
.ends sram_nand2

.subckt sram_global_driver a b y vdd vss
xnand a b yb vdd vss sram_nand2
xn y yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 16 to 32 gates and a long wire
xp y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 16 to 32 gates and a long wire
.ends sram_global_driver

.subckt sram_sense_amp dl dlb sae dout vdd vss

* strongarm latch
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the pair current
xin_p xp dl tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inputs near full swing
xin_n xn dlb tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inputs near full swing
xcross_np set_n reset_n xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xcross_nn reset_n set_n xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xcross_pp set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xcross_pn reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpre_op set_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset between strobes
xpre_on reset_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset between strobes
xpre_xp xp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the pair drains
xpre_xn xn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the pair drains

* hold until the next strobe
xset set_n hold_n hold vdd vss sram_nand2
xreset reset_n hold hold_n vdd vss sram_nand2
xout hold_n dout vdd vss sram_inverter
.ends sram_sense_amp

.subckt sram_array vdd vss vrail active pre_n we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11
+ csel12 csel13 csel14 csel15 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12
+ din13 din14 din15 dout

* active gating
xprecharge_gate pre_n active precharge_off vdd vss sram_global_driver
xwrite_gate we active write_enable vdd vss sram_global_driver

* wordline drivers
xwl_nand0 wl0 active wlb_0 vdd vss sram_nand2
xwl_n0 row_0 wlb_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p0 row_0 wlb_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand1 wl1 active wlb_1 vdd vss sram_nand2
xwl_n1 row_1 wlb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p1 row_1 wlb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand2 wl2 active wlb_2 vdd vss sram_nand2
xwl_n2 row_2 wlb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p2 row_2 wlb_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand3 wl3 active wlb_3 vdd vss sram_nand2
xwl_n3 row_3 wlb_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p3 row_3 wlb_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand4 wl4 active wlb_4 vdd vss sram_nand2
xwl_n4 row_4 wlb_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p4 row_4 wlb_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand5 wl5 active wlb_5 vdd vss sram_nand2
xwl_n5 row_5 wlb_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p5 row_5 wlb_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand6 wl6 active wlb_6 vdd vss sram_nand2
xwl_n6 row_6 wlb_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p6 row_6 wlb_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand7 wl7 active wlb_7 vdd vss sram_nand2
xwl_n7 row_7 wlb_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p7 row_7 wlb_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand8 wl8 active wlb_8 vdd vss sram_nand2
xwl_n8 row_8 wlb_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p8 row_8 wlb_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand9 wl9 active wlb_9 vdd vss sram_nand2
xwl_n9 row_9 wlb_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p9 row_9 wlb_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand10 wl10 active wlb_10 vdd vss sram_nand2
xwl_n10 row_10 wlb_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p10 row_10 wlb_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand11 wl11 active wlb_11 vdd vss sram_nand2
xwl_n11 row_11 wlb_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p11 row_11 wlb_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand12 wl12 active wlb_12 vdd vss sram_nand2
xwl_n12 row_12 wlb_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p12 row_12 wlb_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand13 wl13 active wlb_13 vdd vss sram_nand2
xwl_n13 row_13 wlb_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p13 row_13 wlb_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand14 wl14 active wlb_14 vdd vss sram_nand2
xwl_n14 row_14 wlb_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p14 row_14 wlb_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates
xwl_nand15 wl15 active wlb_15 vdd vss sram_nand2
xwl_n15 row_15 wlb_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 access gates
xwl_p15 row_15 wlb_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 32 access gates

* precharge to the rail
xpre_bl0 bl_0 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb0 blb_0 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl1 bl_1 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb1 blb_1 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl2 bl_2 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb2 blb_2 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl3 bl_3 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb3 blb_3 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl4 bl_4 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb4 blb_4 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl5 bl_5 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb5 blb_5 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl6 bl_6 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb6 blb_6 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl7 bl_7 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb7 blb_7 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl8 bl_8 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb8 blb_8 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl9 bl_9 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb9 blb_9 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl10 bl_10 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb10 blb_10 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl11 bl_11 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb11 blb_11 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl12 bl_12 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb12 blb_12 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl13 bl_13 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb13 blb_13 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl14 bl_14 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb14 blb_14 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_bl15 bl_15 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns
xpre_blb15 blb_15 precharge_off vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 fF in under 1 ns

* bitline keepers
xkeep_bl0 bl_0 blb_0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb0 blb_0 bl_0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl1 bl_1 blb_1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb1 blb_1 bl_1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl2 bl_2 blb_2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb2 blb_2 bl_2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl3 bl_3 blb_3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb3 blb_3 bl_3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl4 bl_4 blb_4 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb4 blb_4 bl_4 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl5 bl_5 blb_5 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb5 blb_5 bl_5 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl6 bl_6 blb_6 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb6 blb_6 bl_6 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl7 bl_7 blb_7 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb7 blb_7 bl_7 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl8 bl_8 blb_8 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb8 blb_8 bl_8 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl9 bl_9 blb_9 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb9 blb_9 bl_9 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl10 bl_10 blb_10 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb10 blb_10 bl_10 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl11 bl_11 blb_11 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb11 blb_11 bl_11 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl12 bl_12 blb_12 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb12 blb_12 bl_12 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl13 bl_13 blb_13 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb13 blb_13 bl_13 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl14 bl_14 blb_14 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb14 blb_14 bl_14 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_bl15 bl_15 blb_15 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing
xkeep_blb15 blb_15 bl_15 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores the high side after sharing

* write drivers
xdin_inv0 din0 dinb_0 vdd vss sram_inverter
xwr_foot0 foot_0 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl0 bl_0 dinb_0 foot_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb0 blb_0 din0 foot_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv1 din1 dinb_1 vdd vss sram_inverter
xwr_foot1 foot_1 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl1 bl_1 dinb_1 foot_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb1 blb_1 din1 foot_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv2 din2 dinb_2 vdd vss sram_inverter
xwr_foot2 foot_2 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl2 bl_2 dinb_2 foot_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb2 blb_2 din2 foot_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv3 din3 dinb_3 vdd vss sram_inverter
xwr_foot3 foot_3 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl3 bl_3 dinb_3 foot_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb3 blb_3 din3 foot_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv4 din4 dinb_4 vdd vss sram_inverter
xwr_foot4 foot_4 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl4 bl_4 dinb_4 foot_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb4 blb_4 din4 foot_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv5 din5 dinb_5 vdd vss sram_inverter
xwr_foot5 foot_5 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl5 bl_5 dinb_5 foot_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb5 blb_5 din5 foot_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv6 din6 dinb_6 vdd vss sram_inverter
xwr_foot6 foot_6 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl6 bl_6 dinb_6 foot_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb6 blb_6 din6 foot_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv7 din7 dinb_7 vdd vss sram_inverter
xwr_foot7 foot_7 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl7 bl_7 dinb_7 foot_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb7 blb_7 din7 foot_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv8 din8 dinb_8 vdd vss sram_inverter
xwr_foot8 foot_8 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl8 bl_8 dinb_8 foot_8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb8 blb_8 din8 foot_8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv9 din9 dinb_9 vdd vss sram_inverter
xwr_foot9 foot_9 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl9 bl_9 dinb_9 foot_9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb9 blb_9 din9 foot_9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv10 din10 dinb_10 vdd vss sram_inverter
xwr_foot10 foot_10 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl10 bl_10 dinb_10 foot_10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb10 blb_10 din10 foot_10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv11 din11 dinb_11 vdd vss sram_inverter
xwr_foot11 foot_11 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl11 bl_11 dinb_11 foot_11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb11 blb_11 din11 foot_11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv12 din12 dinb_12 vdd vss sram_inverter
xwr_foot12 foot_12 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl12 bl_12 dinb_12 foot_12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb12 blb_12 din12 foot_12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv13 din13 dinb_13 vdd vss sram_inverter
xwr_foot13 foot_13 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl13 bl_13 dinb_13 foot_13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb13 blb_13 din13 foot_13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv14 din14 dinb_14 vdd vss sram_inverter
xwr_foot14 foot_14 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl14 bl_14 dinb_14 foot_14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb14 blb_14 din14 foot_14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xdin_inv15 din15 dinb_15 vdd vss sram_inverter
xwr_foot15 foot_15 write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_bl15 bl_15 dinb_15 foot_15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up
xwr_blb15 blb_15 din15 foot_15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overpowers the pull-up

* column mux
xmux_bl0 bl_0 csel0 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb0 blb_0 csel0 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl1 bl_1 csel1 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb1 blb_1 csel1 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl2 bl_2 csel2 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb2 blb_2 csel2 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl3 bl_3 csel3 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb3 blb_3 csel3 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl4 bl_4 csel4 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb4 blb_4 csel4 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl5 bl_5 csel5 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb5 blb_5 csel5 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl6 bl_6 csel6 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb6 blb_6 csel6 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl7 bl_7 csel7 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb7 blb_7 csel7 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl8 bl_8 csel8 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb8 blb_8 csel8 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl9 bl_9 csel9 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb9 blb_9 csel9 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl10 bl_10 csel10 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb10 blb_10 csel10 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl11 bl_11 csel11 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb11 blb_11 csel11 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl12 bl_12 csel12 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb12 blb_12 csel12 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl13 bl_13 csel13 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb13 blb_13 csel13 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl14 bl_14 csel14 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb14 blb_14 csel14 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_bl15 bl_15 csel15 dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load
xmux_blb15 blb_15 csel15 dlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light bitline load

xsense dl dlb sae dout vdd vss sram_sense_amp

* wire loads
cwire_bl0 bl_0 vss 8f
cwire_blb0 blb_0 vss 8f
cwire_bl1 bl_1 vss 8f
cwire_blb1 blb_1 vss 8f
cwire_bl2 bl_2 vss 8f
cwire_blb2 blb_2 vss 8f
cwire_bl3 bl_3 vss 8f
cwire_blb3 blb_3 vss 8f
cwire_bl4 bl_4 vss 8f
cwire_blb4 blb_4 vss 8f
cwire_bl5 bl_5 vss 8f
cwire_blb5 blb_5 vss 8f
cwire_bl6 bl_6 vss 8f
cwire_blb6 blb_6 vss 8f
cwire_bl7 bl_7 vss 8f
cwire_blb7 blb_7 vss 8f
cwire_bl8 bl_8 vss 8f
cwire_blb8 blb_8 vss 8f
cwire_bl9 bl_9 vss 8f
cwire_blb9 blb_9 vss 8f
cwire_bl10 bl_10 vss 8f
cwire_blb10 blb_10 vss 8f
cwire_bl11 bl_11 vss 8f
cwire_blb11 blb_11 vss 8f
cwire_bl12 bl_12 vss 8f
cwire_blb12 blb_12 vss 8f
cwire_bl13 bl_13 vss 8f
cwire_blb13 blb_13 vss 8f
cwire_bl14 bl_14 vss 8f
cwire_blb14 blb_14 vss 8f
cwire_bl15 bl_15 vss 8f
cwire_blb15 blb_15 vss 8f
cwire_row0 row_0 vss 12f
cwire_row1 row_1 vss 12f
cwire_row2 row_2 vss 12f
cwire_row3 row_3 vss 12f
cwire_row4 row_4 vss 12f
cwire_row5 row_5 vss 12f
cwire_row6 row_6 vss 12f
cwire_row7 row_7 vss 12f
cwire_row8 row_8 vss 12f
cwire_row9 row_9 vss 12f
cwire_row10 row_10 vss 12f
cwire_row11 row_11 vss 12f
cwire_row12 row_12 vss 12f
cwire_row13 row_13 vss 12f
cwire_row14 row_14 vss 12f
cwire_row15 row_15 vss 12f
cwire_dl dl vss 8f
cwire_dlb dlb vss 8f

* cells
xcell_0_0 bl_0 blb_0 row_0 vrail vss bitcell
xcell_0_1 bl_1 blb_1 row_0 vrail vss bitcell
xcell_0_2 bl_2 blb_2 row_0 vrail vss bitcell
xcell_0_3 bl_3 blb_3 row_0 vrail vss bitcell
xcell_0_4 bl_4 blb_4 row_0 vrail vss bitcell
xcell_0_5 bl_5 blb_5 row_0 vrail vss bitcell
xcell_0_6 bl_6 blb_6 row_0 vrail vss bitcell
xcell_0_7 bl_7 blb_7 row_0 vrail vss bitcell
xcell_0_8 bl_8 blb_8 row_0 vrail vss bitcell
xcell_0_9 bl_9 blb_9 row_0 vrail vss bitcell
xcell_0_10 bl_10 blb_10 row_0 vrail vss bitcell
xcell_0_11 bl_11 blb_11 row_0 vrail vss bitcell
xcell_0_12 bl_12 blb_12 row_0 vrail vss bitcell
xcell_0_13 bl_13 blb_13 row_0 vrail vss bitcell
xcell_0_14 bl_14 blb_14 row_0 vrail vss bitcell
xcell_0_15 bl_15 blb_15 row_0 vrail vss bitcell

xcell_1_0 bl_0 blb_0 row_1 vrail vss bitcell
xcell_1_1 bl_1 blb_1 row_1 vrail vss bitcell
xcell_1_2 bl_2 blb_2 row_1 vrail vss bitcell
xcell_1_3 bl_3 blb_3 row_1 vrail vss bitcell
xcell_1_4 bl_4 blb_4 row_1 vrail vss bitcell
xcell_1_5 bl_5 blb_5 row_1 vrail vss bitcell
xcell_1_6 bl_6 blb_6 row_1 vrail vss bitcell
xcell_1_7 bl_7 blb_7 row_1 vrail vss bitcell
xcell_1_8 bl_8 blb_8 row_1 vrail vss bitcell
xcell_1_9 bl_9 blb_9 row_1 vrail vss bitcell
xcell_1_10 bl_10 blb_10 row_1 vrail vss bitcell
xcell_1_11 bl_11 blb_11 row_1 vrail vss bitcell
xcell_1_12 bl_12 blb_12 row_1 vrail vss bitcell
xcell_1_13 bl_13 blb_13 row_1 vrail vss bitcell
xcell_1_14 bl_14 blb_14 row_1 vrail vss bitcell
xcell_1_15 bl_15 blb_15 row_1 vrail vss bitcell

xcell_2_0 bl_0 blb_0 row_2 vrail vss bitcell
xcell_2_1 bl_1 blb_1 row_2 vrail vss bitcell
xcell_2_2 bl_2 blb_2 row_2 vrail vss bitcell
xcell_2_3 bl_3 blb_3 row_2 vrail vss bitcell
xcell_2_4 bl_4 blb_4 row_2 vrail vss bitcell
xcell_2_5 bl_5 blb_5 row_2 vrail vss bitcell
xcell_2_6 bl_6 blb_6 row_2 vrail vss bitcell
xcell_2_7 bl_7 blb_7 row_2 vrail vss bitcell
xcell_2_8 bl_8 blb_8 row_2 vrail vss bitcell
xcell_2_9 bl_9 blb_9 row_2 vrail vss bitcell
xcell_2_10 bl_10 blb_10 row_2 vrail vss bitcell
xcell_2_11 bl_11 blb_11 row_2 vrail vss bitcell
xcell_2_12 bl_12 blb_12 row_2 vrail vss bitcell
xcell_2_13 bl_13 blb_13 row_2 vrail vss bitcell
xcell_2_14 bl_14 blb_14 row_2 vrail vss bitcell
xcell_2_15 bl_15 blb_15 row_2 vrail vss bitcell

xcell_3_0 bl_0 blb_0 row_3 vrail vss bitcell
xcell_3_1 bl_1 blb_1 row_3 vrail vss bitcell
xcell_3_2 bl_2 blb_2 row_3 vrail vss bitcell
xcell_3_3 bl_3 blb_3 row_3 vrail vss bitcell
xcell_3_4 bl_4 blb_4 row_3 vrail vss bitcell
xcell_3_5 bl_5 blb_5 row_3 vrail vss bitcell
xcell_3_6 bl_6 blb_6 row_3 vrail vss bitcell
xcell_3_7 bl_7 blb_7 row_3 vrail vss bitcell
xcell_3_8 bl_8 blb_8 row_3 vrail vss bitcell
xcell_3_9 bl_9 blb_9 row_3 vrail vss bitcell
xcell_3_10 bl_10 blb_10 row_3 vrail vss bitcell
xcell_3_11 bl_11 blb_11 row_3 vrail vss bitcell
xcell_3_12 bl_12 blb_12 row_3 vrail vss bitcell
xcell_3_13 bl_13 blb_13 row_3 vrail vss bitcell
xcell_3_14 bl_14 blb_14 row_3 vrail vss bitcell
xcell_3_15 bl_15 blb_15 row_3 vrail vss bitcell

xcell_4_0 bl_0 blb_0 row_4 vrail vss bitcell
xcell_4_1 bl_1 blb_1 row_4 vrail vss bitcell
xcell_4_2 bl_2 blb_2 row_4 vrail vss bitcell
xcell_4_3 bl_3 blb_3 row_4 vrail vss bitcell
xcell_4_4 bl_4 blb_4 row_4 vrail vss bitcell
xcell_4_5 bl_5 blb_5 row_4 vrail vss bitcell
xcell_4_6 bl_6 blb_6 row_4 vrail vss bitcell
xcell_4_7 bl_7 blb_7 row_4 vrail vss bitcell
xcell_4_8 bl_8 blb_8 row_4 vrail vss bitcell
xcell_4_9 bl_9 blb_9 row_4 vrail vss bitcell
xcell_4_10 bl_10 blb_10 row_4 vrail vss bitcell
xcell_4_11 bl_11 blb_11 row_4 vrail vss bitcell
xcell_4_12 bl_12 blb_12 row_4 vrail vss bitcell
xcell_4_13 bl_13 blb_13 row_4 vrail vss bitcell
xcell_4_14 bl_14 blb_14 row_4 vrail vss bitcell
xcell_4_15 bl_15 blb_15 row_4 vrail vss bitcell

xcell_5_0 bl_0 blb_0 row_5 vrail vss bitcell
xcell_5_1 bl_1 blb_1 row_5 vrail vss bitcell
xcell_5_2 bl_2 blb_2 row_5 vrail vss bitcell
xcell_5_3 bl_3 blb_3 row_5 vrail vss bitcell
xcell_5_4 bl_4 blb_4 row_5 vrail vss bitcell
xcell_5_5 bl_5 blb_5 row_5 vrail vss bitcell
xcell_5_6 bl_6 blb_6 row_5 vrail vss bitcell
xcell_5_7 bl_7 blb_7 row_5 vrail vss bitcell
xcell_5_8 bl_8 blb_8 row_5 vrail vss bitcell
xcell_5_9 bl_9 blb_9 row_5 vrail vss bitcell
xcell_5_10 bl_10 blb_10 row_5 vrail vss bitcell
xcell_5_11 bl_11 blb_11 row_5 vrail vss bitcell
xcell_5_12 bl_12 blb_12 row_5 vrail vss bitcell
xcell_5_13 bl_13 blb_13 row_5 vrail vss bitcell
xcell_5_14 bl_14 blb_14 row_5 vrail vss bitcell
xcell_5_15 bl_15 blb_15 row_5 vrail vss bitcell

xcell_6_0 bl_0 blb_0 row_6 vrail vss bitcell
xcell_6_1 bl_1 blb_1 row_6 vrail vss bitcell
xcell_6_2 bl_2 blb_2 row_6 vrail vss bitcell
xcell_6_3 bl_3 blb_3 row_6 vrail vss bitcell
xcell_6_4 bl_4 blb_4 row_6 vrail vss bitcell
xcell_6_5 bl_5 blb_5 row_6 vrail vss bitcell
xcell_6_6 bl_6 blb_6 row_6 vrail vss bitcell
xcell_6_7 bl_7 blb_7 row_6 vrail vss bitcell
xcell_6_8 bl_8 blb_8 row_6 vrail vss bitcell
xcell_6_9 bl_9 blb_9 row_6 vrail vss bitcell
xcell_6_10 bl_10 blb_10 row_6 vrail vss bitcell
xcell_6_11 bl_11 blb_11 row_6 vrail vss bitcell
xcell_6_12 bl_12 blb_12 row_6 vrail vss bitcell
xcell_6_13 bl_13 blb_13 row_6 vrail vss bitcell
xcell_6_14 bl_14 blb_14 row_6 vrail vss bitcell
xcell_6_15 bl_15 blb_15 row_6 vrail vss bitcell

xcell_7_0 bl_0 blb_0 row_7 vrail vss bitcell
xcell_7_1 bl_1 blb_1 row_7 vrail vss bitcell
xcell_7_2 bl_2 blb_2 row_7 vrail vss bitcell
xcell_7_3 bl_3 blb_3 row_7 vrail vss bitcell
xcell_7_4 bl_4 blb_4 row_7 vrail vss bitcell
xcell_7_5 bl_5 blb_5 row_7 vrail vss bitcell
xcell_7_6 bl_6 blb_6 row_7 vrail vss bitcell
xcell_7_7 bl_7 blb_7 row_7 vrail vss bitcell
xcell_7_8 bl_8 blb_8 row_7 vrail vss bitcell
xcell_7_9 bl_9 blb_9 row_7 vrail vss bitcell
xcell_7_10 bl_10 blb_10 row_7 vrail vss bitcell
xcell_7_11 bl_11 blb_11 row_7 vrail vss bitcell
xcell_7_12 bl_12 blb_12 row_7 vrail vss bitcell
xcell_7_13 bl_13 blb_13 row_7 vrail vss bitcell
xcell_7_14 bl_14 blb_14 row_7 vrail vss bitcell
xcell_7_15 bl_15 blb_15 row_7 vrail vss bitcell

xcell_8_0 bl_0 blb_0 row_8 vrail vss bitcell
xcell_8_1 bl_1 blb_1 row_8 vrail vss bitcell
xcell_8_2 bl_2 blb_2 row_8 vrail vss bitcell
xcell_8_3 bl_3 blb_3 row_8 vrail vss bitcell
xcell_8_4 bl_4 blb_4 row_8 vrail vss bitcell
xcell_8_5 bl_5 blb_5 row_8 vrail vss bitcell
xcell_8_6 bl_6 blb_6 row_8 vrail vss bitcell
xcell_8_7 bl_7 blb_7 row_8 vrail vss bitcell
xcell_8_8 bl_8 blb_8 row_8 vrail vss bitcell
xcell_8_9 bl_9 blb_9 row_8 vrail vss bitcell
xcell_8_10 bl_10 blb_10 row_8 vrail vss bitcell
xcell_8_11 bl_11 blb_11 row_8 vrail vss bitcell
xcell_8_12 bl_12 blb_12 row_8 vrail vss bitcell
xcell_8_13 bl_13 blb_13 row_8 vrail vss bitcell
xcell_8_14 bl_14 blb_14 row_8 vrail vss bitcell
xcell_8_15 bl_15 blb_15 row_8 vrail vss bitcell

xcell_9_0 bl_0 blb_0 row_9 vrail vss bitcell
xcell_9_1 bl_1 blb_1 row_9 vrail vss bitcell
xcell_9_2 bl_2 blb_2 row_9 vrail vss bitcell
xcell_9_3 bl_3 blb_3 row_9 vrail vss bitcell
xcell_9_4 bl_4 blb_4 row_9 vrail vss bitcell
xcell_9_5 bl_5 blb_5 row_9 vrail vss bitcell
xcell_9_6 bl_6 blb_6 row_9 vrail vss bitcell
xcell_9_7 bl_7 blb_7 row_9 vrail vss bitcell
xcell_9_8 bl_8 blb_8 row_9 vrail vss bitcell
xcell_9_9 bl_9 blb_9 row_9 vrail vss bitcell
xcell_9_10 bl_10 blb_10 row_9 vrail vss bitcell
xcell_9_11 bl_11 blb_11 row_9 vrail vss bitcell
xcell_9_12 bl_12 blb_12 row_9 vrail vss bitcell
xcell_9_13 bl_13 blb_13 row_9 vrail vss bitcell
xcell_9_14 bl_14 blb_14 row_9 vrail vss bitcell
xcell_9_15 bl_15 blb_15 row_9 vrail vss bitcell

xcell_10_0 bl_0 blb_0 row_10 vrail vss bitcell
xcell_10_1 bl_1 blb_1 row_10 vrail vss bitcell
xcell_10_2 bl_2 blb_2 row_10 vrail vss bitcell
xcell_10_3 bl_3 blb_3 row_10 vrail vss bitcell
xcell_10_4 bl_4 blb_4 row_10 vrail vss bitcell
xcell_10_5 bl_5 blb_5 row_10 vrail vss bitcell
xcell_10_6 bl_6 blb_6 row_10 vrail vss bitcell
xcell_10_7 bl_7 blb_7 row_10 vrail vss bitcell
xcell_10_8 bl_8 blb_8 row_10 vrail vss bitcell
xcell_10_9 bl_9 blb_9 row_10 vrail vss bitcell
xcell_10_10 bl_10 blb_10 row_10 vrail vss bitcell
xcell_10_11 bl_11 blb_11 row_10 vrail vss bitcell
xcell_10_12 bl_12 blb_12 row_10 vrail vss bitcell
xcell_10_13 bl_13 blb_13 row_10 vrail vss bitcell
xcell_10_14 bl_14 blb_14 row_10 vrail vss bitcell
xcell_10_15 bl_15 blb_15 row_10 vrail vss bitcell

xcell_11_0 bl_0 blb_0 row_11 vrail vss bitcell
xcell_11_1 bl_1 blb_1 row_11 vrail vss bitcell
xcell_11_2 bl_2 blb_2 row_11 vrail vss bitcell
xcell_11_3 bl_3 blb_3 row_11 vrail vss bitcell
xcell_11_4 bl_4 blb_4 row_11 vrail vss bitcell
xcell_11_5 bl_5 blb_5 row_11 vrail vss bitcell
xcell_11_6 bl_6 blb_6 row_11 vrail vss bitcell
xcell_11_7 bl_7 blb_7 row_11 vrail vss bitcell
xcell_11_8 bl_8 blb_8 row_11 vrail vss bitcell
xcell_11_9 bl_9 blb_9 row_11 vrail vss bitcell
xcell_11_10 bl_10 blb_10 row_11 vrail vss bitcell
xcell_11_11 bl_11 blb_11 row_11 vrail vss bitcell
xcell_11_12 bl_12 blb_12 row_11 vrail vss bitcell
xcell_11_13 bl_13 blb_13 row_11 vrail vss bitcell
xcell_11_14 bl_14 blb_14 row_11 vrail vss bitcell
xcell_11_15 bl_15 blb_15 row_11 vrail vss bitcell

xcell_12_0 bl_0 blb_0 row_12 vrail vss bitcell
xcell_12_1 bl_1 blb_1 row_12 vrail vss bitcell
xcell_12_2 bl_2 blb_2 row_12 vrail vss bitcell
xcell_12_3 bl_3 blb_3 row_12 vrail vss bitcell
xcell_12_4 bl_4 blb_4 row_12 vrail vss bitcell
xcell_12_5 bl_5 blb_5 row_12 vrail vss bitcell
xcell_12_6 bl_6 blb_6 row_12 vrail vss bitcell
xcell_12_7 bl_7 blb_7 row_12 vrail vss bitcell
xcell_12_8 bl_8 blb_8 row_12 vrail vss bitcell
xcell_12_9 bl_9 blb_9 row_12 vrail vss bitcell
xcell_12_10 bl_10 blb_10 row_12 vrail vss bitcell
xcell_12_11 bl_11 blb_11 row_12 vrail vss bitcell
xcell_12_12 bl_12 blb_12 row_12 vrail vss bitcell
xcell_12_13 bl_13 blb_13 row_12 vrail vss bitcell
xcell_12_14 bl_14 blb_14 row_12 vrail vss bitcell
xcell_12_15 bl_15 blb_15 row_12 vrail vss bitcell

xcell_13_0 bl_0 blb_0 row_13 vrail vss bitcell
xcell_13_1 bl_1 blb_1 row_13 vrail vss bitcell
xcell_13_2 bl_2 blb_2 row_13 vrail vss bitcell
xcell_13_3 bl_3 blb_3 row_13 vrail vss bitcell
xcell_13_4 bl_4 blb_4 row_13 vrail vss bitcell
xcell_13_5 bl_5 blb_5 row_13 vrail vss bitcell
xcell_13_6 bl_6 blb_6 row_13 vrail vss bitcell
xcell_13_7 bl_7 blb_7 row_13 vrail vss bitcell
xcell_13_8 bl_8 blb_8 row_13 vrail vss bitcell
xcell_13_9 bl_9 blb_9 row_13 vrail vss bitcell
xcell_13_10 bl_10 blb_10 row_13 vrail vss bitcell
xcell_13_11 bl_11 blb_11 row_13 vrail vss bitcell
xcell_13_12 bl_12 blb_12 row_13 vrail vss bitcell
xcell_13_13 bl_13 blb_13 row_13 vrail vss bitcell
xcell_13_14 bl_14 blb_14 row_13 vrail vss bitcell
xcell_13_15 bl_15 blb_15 row_13 vrail vss bitcell

xcell_14_0 bl_0 blb_0 row_14 vrail vss bitcell
xcell_14_1 bl_1 blb_1 row_14 vrail vss bitcell
xcell_14_2 bl_2 blb_2 row_14 vrail vss bitcell
xcell_14_3 bl_3 blb_3 row_14 vrail vss bitcell
xcell_14_4 bl_4 blb_4 row_14 vrail vss bitcell
xcell_14_5 bl_5 blb_5 row_14 vrail vss bitcell
xcell_14_6 bl_6 blb_6 row_14 vrail vss bitcell
xcell_14_7 bl_7 blb_7 row_14 vrail vss bitcell
xcell_14_8 bl_8 blb_8 row_14 vrail vss bitcell
xcell_14_9 bl_9 blb_9 row_14 vrail vss bitcell
xcell_14_10 bl_10 blb_10 row_14 vrail vss bitcell
xcell_14_11 bl_11 blb_11 row_14 vrail vss bitcell
xcell_14_12 bl_12 blb_12 row_14 vrail vss bitcell
xcell_14_13 bl_13 blb_13 row_14 vrail vss bitcell
xcell_14_14 bl_14 blb_14 row_14 vrail vss bitcell
xcell_14_15 bl_15 blb_15 row_14 vrail vss bitcell

xcell_15_0 bl_0 blb_0 row_15 vrail vss bitcell
xcell_15_1 bl_1 blb_1 row_15 vrail vss bitcell
xcell_15_2 bl_2 blb_2 row_15 vrail vss bitcell
xcell_15_3 bl_3 blb_3 row_15 vrail vss bitcell
xcell_15_4 bl_4 blb_4 row_15 vrail vss bitcell
xcell_15_5 bl_5 blb_5 row_15 vrail vss bitcell
xcell_15_6 bl_6 blb_6 row_15 vrail vss bitcell
xcell_15_7 bl_7 blb_7 row_15 vrail vss bitcell
xcell_15_8 bl_8 blb_8 row_15 vrail vss bitcell
xcell_15_9 bl_9 blb_9 row_15 vrail vss bitcell
xcell_15_10 bl_10 blb_10 row_15 vrail vss bitcell
xcell_15_11 bl_11 blb_11 row_15 vrail vss bitcell
xcell_15_12 bl_12 blb_12 row_15 vrail vss bitcell
xcell_15_13 bl_13 blb_13 row_15 vrail vss bitcell
xcell_15_14 bl_14 blb_14 row_15 vrail vss bitcell
xcell_15_15 bl_15 blb_15 row_15 vrail vss bitcell

.ends sram_array
