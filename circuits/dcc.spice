.subckt dcc clk_in out vbn vbp vdd vss

* trim stage one
* weak fixed pull-up: the rising edge sets the centre of the trim range
xp1 a clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.23 ad=0.12 as=0.12 pd=1.42 ps=1.42
* boost branch: faster rise, so lower duty, while vc is low
xp1s a clk_in p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1c p1 vc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 a clk_in n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel softens the trim slope
xn1c n1 vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak always-on path keeps the falling edge alive when vc is low
xn1f n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restoring inverter
* its gate load is part of the trim delay
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage two
* a copy of stage one behind an inversion, so the two shifts add
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.23 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3s c b p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3c p3 vc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 c b n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3c n3 vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3f n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* spine driver
* taper into the output stage
xp4 d c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 d c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 e d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 e d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 + 4 fingers: rise and fall into 500 fF nearly match, so the sensed average follows the crossing duty
xp6 out e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 out e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire to the output fingers
cwe e vss 5f

* sense
* two 2.6 ns poles: little ripple at the integrator input, little phase at the loop crossover
xrs1 out s1 vss sky130_fd_pr__res_high_po_0p35 l=27
xcs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrs2 s1 vs vss sky130_fd_pr__res_high_po_0p35 l=27
xcs2 vs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* half-supply reference
* 160 k legs: 5.5 uA
xrt vdd vref vss sky130_fd_pr__res_high_po_0p35 l=175
xrb vref vss vss sky130_fd_pr__res_high_po_0p35 l=175
* split decoupling keeps vref at vdd/2 when the supply moves
xct vdd vref sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* integrator
* unit tail: 10 uA
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide pair: low vgs leaves the tail in saturation at a 0.9 V input
xm1 m vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vc vs tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror: output gain keeps the offset small over the vc range
xm3 m m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vc m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 pF: no limit cycle where the trim is steepest (ss, 1.2 GHz, 58 % input)
xci vc vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* wire to both trim stages
cwc vc vss 3f
.ends dcc
