* retention rail regulator with gate floor and entry hold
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
xoa mir vsense tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.225 v common mode
xob out1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xom1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xom2 out1 mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense select
* vsense follows the replica while holding and the rail once the ramp has opened xssr
xssr vrail ramp vsense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssp vrep hold vsense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssc vsense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds vsense while both switches are off

* second stage, 50 na
xos gate out1 lim vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=2 $ 1.4 units each, sets out1 level with mir for low offset at code 0
xol lim nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ sink limit 150 na, above xop plus the whole tail
xop gate pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* miller compensation
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pf, ugf below the rail pole at bleed only
xrz cz out1 vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 mohm, lhp zero near the unity-gain frequency

* follower and bleed
xfol vdd gate vrail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 100 ua with the gate below vdd - 0.3 v at ss
xbl vrail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 $ 14 units, 350 na

* header
xhd vrail sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 $ l 0.5 keeps off leakage far below the bleed

* gate floor
* the replica runs 5% below the bleed density and the floor amplifier steers current into the gate only below it
xrep vdd gate vrep vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit of sink
xrs vrep nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct ctail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xca ca vref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb cb vrep ctail ctail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1 ca ca vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2 cb cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm cx cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr cx pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail, unit device so it tracks
xcx cx cx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl gate cx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ gain 8, keeps the floor loop below its mirror pole

* entry preposition
* while holding, the replica carries six units, so the gate waits above its full-load point
xpsw vrep hold pre vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsk pre nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ five units

* landing comparator, on only while holding
* the 8:1 input ratio trips it about 75 mv above vref, above where the held gate lands the rail
xdt dtail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xde dts landed dtail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xda da vrail dts dts sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 8 times xdb
xdb vss vref dts dts sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 far da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ trips at half the tail in xda
xdr far pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold latch, reset while sleep is low
xsip sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xls1 ls sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ no set while reset
xls2 landed far ls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlr landed sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlap hold landed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlan hold landed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlbp landed hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, set and reset win
xlbn landed hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* hand-over ramp
* one unit into 1 pf opens xssr some 50 us after landing, so the ota never sees the rail step
xrp1 rp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ramp hold rp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn ramp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf
.ends regulator
