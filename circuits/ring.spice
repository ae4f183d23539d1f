.subckt ring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd vss

* control mirror
* base current, 52 vbt units (520 uA), so the dac's 2047 codes add about three quarters
* again: with 60 units and half again, band 15 at code 0 ran at 0.80 GHz at ff, -40 C
xbase ctl vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=52 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ctl diode, three 0.3 um units in series
* The diode and the vpg leg carry the flicker noise that all stages share, so they are stacks
* with nine times a single device's gate area. Stacked 0.3 um units keep the stages' threshold
* over temperature, where one 0.75 um device drifts a third against them. The stage devices stay
* single, because a larger starving device hangs its channel on the stage's supply node and that
* reservoir doubled the frequency at band 0. Units 3.66 times wider than one device give the
* stage nmos 6/5 of the ctl current.
xnd1 ctl ctl nd1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnd2 nd1 ctl nd2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnd3 nd2 ctl vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
* pmos leg at 1/3, the same stack, and stage pmos at 8/5 of the ctl current
* The pmos side is set a third stronger than the nmos side because its starving device
* runs close to triode on the rising edge.
xnm1 vpg ctl nm1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnm2 nm1 ctl nm2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnm3 nm2 ctl vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xpd1 vpg vpg pd1 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpd2 pd1 vpg pd2 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpd3 pd2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38

* band buffers, minimum size, two inverters so a set bit turns its switch on
xbp0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0 bg0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn0 bg0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 bg1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 bg1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 bg2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 bg2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 bb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3 bb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 bg3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn3 bg3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
* starving devices at twice minimum length for flicker noise
* Inverters at 0.18 um and not minimum length. At minimum length their gain fell short at
* ff, 1.89 V, 125 C and the lowest current, and band 0 stopped after a few cycles; at 0.18 um
* it still ran with the base current cut to 19 of its then 26 units.
xps1 sp1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi1 p1 p3 sp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xni1 p1 p3 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1 sn1 ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* binary band, pairs of 4.5, 8.5, 16 and 31 fF, switches scaled with their cap for a 10 ps rc
* The drawn ratio falls short of binary towards the msb because the off plate's own
* capacitance takes a larger share of the small caps. Each off plate is held to its
* stage node by a minimum nmos, so it rests at the node's mean and swings with it.
xc10 p1 cb10 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=2
xs10 cb10 bg0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh10 cb10 bb0 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11 p1 cb11 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=2.87 m=2
xs11 cb11 bg1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh11 cb11 bb1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12 p1 cb12 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.71 m=2
xs12 cb12 bg2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh12 cb12 bb2 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13 p1 cb13 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=5.45 m=2
xs13 cb13 bg3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh13 cb13 bb3 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xps2 sp2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi2 p2 p1 sp2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xni2 p2 p1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 sn2 ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc20 p2 cb20 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=2
xs20 cb20 bg0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh20 cb20 bb0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc21 p2 cb21 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=2.87 m=2
xs21 cb21 bg1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh21 cb21 bb1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc22 p2 cb22 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.71 m=2
xs22 cb22 bg2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh22 cb22 bb2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23 p2 cb23 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=5.45 m=2
xs23 cb23 bg3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh23 cb23 bb3 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
xps3 sp3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi3 p3 p2 sp3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xni3 p3 p2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 sn3 ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc30 p3 cb30 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=2
xs30 cb30 bg0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh30 cb30 bb0 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc31 p3 cb31 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=2.87 m=2
xs31 cb31 bg1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh31 cb31 bb1 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc32 p3 cb32 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.71 m=2
xs32 cb32 bg2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh32 cb32 bb2 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc33 p3 cb33 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=5.45 m=2
xs33 cb33 bg3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh33 cb33 bb3 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
