.subckt dcc clk_in out vbn vbp vdd vss

* trim stage one
* the pull-up is left weak on purpose, so the rising edge sets the centre of the trim range
xp1 a clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 a clk_in n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel: spreads the trim over 0.6 to 1.3 V of vc
xn1c n1 vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on path: keeps the falling edge alive when vc is low
xn1f n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restoring inverter
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim stage two
* same as stage one, behind an inversion, so the two shifts add
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 c b n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3c n3 vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3f n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* spine driver
* fanout near 8 per stage up to the 500 fF spine input
xp4 d c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 d c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp5 e d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 e d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 + 4 fingers: edges near 100 ps into 500 fF at ss
xp6 out e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 out e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire to the driver fingers
cwe e vss 5f

* sense
* 100 k and 100 fF: 10 ns, well above the loop crossover
xrs out vs vss sky130_fd_pr__res_high_po_0p35 l=107
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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
xm3 m m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vc m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 pF: crossover near 5 MHz at the steepest trim slope
xci vc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* wire to both trim stages
cwc vc vss 3f
.ends dcc
