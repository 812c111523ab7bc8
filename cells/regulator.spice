* retention rail regulator with replica hold, timed hand-over and entry sink
.subckt regulator vdd vss vref vrail sleep

* bias core, weak-inversion beta multiplier at 25 na
xbn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nmos, long for matching
xbn2 pb nb bs vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ ratio 8, 72 mv across rbias
xbr bs vss vss sky130_fd_pr__res_high_po w=0.35 l=2900 $ 2.9 mohm for 25 na
xbp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pmos
xbp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* the capacitor lifts su with the supply ramp, and the weak pull-up restarts a core that has stopped
xsc vdd su sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsp su pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off once pb settles
xsn su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, holds su low when running
xsk pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick into the pmos diode

* ota first stage, 50 na tail
xot tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xoa mir vsense tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for 0.225 v common mode; narrow, and body at vdd, to lift the tail at fs
xob out1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xom1 mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, mirror below 0.4 v keeps the pair saturated at code 0
xom2 out1 mir vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 50 na
xos gate out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ mirror density, so out1 rests at the mirror level
xop gate pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* miller compensation
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pf, ugf below the rail pole at bleed only
xrz cz out1 vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 mohm, lhp zero near the unity-gain frequency

* follower and bleed
xfol vdd gate vrail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 100 ua with the gate below vdd - 0.3 v at ss
xbl vrail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 $ 14 units, 350 na

* header
xhd vrail sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 $ l 0.5 keeps off leakage far below the bleed

* replica, loaded only while holding
* six units in w 3 um put the gate above its working point at full load, so the rail lands high
xrep vdd gate vrep vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrsw vrep hold rload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsk rload nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ six units

* sense select
* vsense follows the replica while holding and the rail once the ramp has opened xssr
xssr vrail ramp vsense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssp vrep hold vsense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssc vsense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds vsense while both switches are off

* sleep inverter
xsip sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold timer
* one unit into 12 pf ends the hold 250 to 400 us after sleep rises, whatever the rail does
xtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 timer sleep_n tp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtn timer sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc vdd timer sky130_fd_pr__cap_mim_m3_1 w=78 l=78 $ 12 pf to vdd, so a power-up with sleep high starts without a hold
xh1p hold_slow timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, little crossbar current on the slow timer edge
xh1n hold_slow timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p hold_n hold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2n hold_n hold_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3p hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3n hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hand-over ramp
* one unit into 2.5 pf opens xssr gradually, some 60 to 120 us after the hold has ended
xrp1 rp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ramp hold rp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn ramp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc vdd ramp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pf, to vdd like xtc

* entry sink
* the 2:1 mirror leaves the sink off until the rail is some 25 mv above vref
* the comparator stays biased in active mode and xeo holds the sink off, so a sleep edge does not kick vref
xet ets pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea ea vrail ets vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized as the ota pair
xeb eb vref ets vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xem1 ea ea vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so ea charges fast
xem2 eb ea vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ twice xem1
xed eb eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink diode
xeo eb sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink off in active mode
xes vrail eb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ 4 to 13 ua, brings 550 pf down within the hold; short, so it turns off fast
.ends regulator
