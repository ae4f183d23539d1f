.subckt v2i inp inn g0 g1 g2 g3 g4 iout vbn vbp vdd vss

* mantissa buffers
* the first inverter drives the pmos source switches, the second the nmos ones
xb0a g0_b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0b g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0c s0 g0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0d s0 g0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1a g1_b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1b g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1c s1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1d s1 g1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2a g2_b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2b g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2c s2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2d s2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* exponent decode
* thermometer: e1 for exponent 1 and up (g3 or g4), e2 for 2 and up (g4), e3 for 3 (g3 and g4)
xo1 o34 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2 o34 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3 no34 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4 o34 g4 no34 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5 e1 o34 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo6 e1 o34 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 g4_b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2 g4_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 e2 g4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4 e2 g4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 a34 g3 na34 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 na34 g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3 a34 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4 a34 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa5 e3 a34 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa6 e3 a34 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails
* 40 uA a side from stacks of three bias units, twelve stacks a side. the stack raises the output
* resistance that shunts the degeneration, and unit devices keep the ratio to vbn
xta1 sa vbn ta1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta2 ta1 vbn ta2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta3 ta2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb1 sb vbn tb1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb2 tb1 vbn tb2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb3 tb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* wide lvt for gm well above the degeneration conductance
xm1 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration
* fixed halves at the ends, three segments shorted in turn by the exponent; each step divides the
* whole, pair and tails included, by 37/21. every resistor is a pair in parallel for twice the gm,
* because the kit's resistor ignores m and a half-length one keeps its full contact resistance
xrfaa sa c1 vss sky130_fd_pr__res_high_po_0p35 l=14.45
xrfab sa c1 vss sky130_fd_pr__res_high_po_0p35 l=14.45
xr1a c1 c2 vss sky130_fd_pr__res_high_po_0p35 l=29.3
xr1b c1 c2 vss sky130_fd_pr__res_high_po_0p35 l=29.3
xw1 c1 e3 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2a c2 c3 vss sky130_fd_pr__res_high_po_0p35 l=54.25
xr2b c2 c3 vss sky130_fd_pr__res_high_po_0p35 l=54.25
xw2 c2 e2 c3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3a c3 c4 vss sky130_fd_pr__res_high_po_0p35 l=107.5
xr3b c3 c4 vss sky130_fd_pr__res_high_po_0p35 l=107.5
xw3 c3 e1 c4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfba c4 sb vss sky130_fd_pr__res_high_po_0p35 l=14.45
xrfbb c4 sb vss sky130_fd_pr__res_high_po_0p35 l=14.45

* loads
* 42 units of w 0.5, 2 um long for an output offset under 1 uA over the ring's ctl range
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm nd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output mirrors
* 42 fixed units a side and 4, 8 and 16 switched units; the switches sit at the sources, where
* they see the full gate drive
xpo iout da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo0 iout da ps0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo1 iout da ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2 iout da ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps0 ps0 g0_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps1 ps1 g1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2 ps2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno iout nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=42 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno0 iout nd ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno1 iout nd ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno2 iout nd ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns0 ns0 s0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1 ns1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 ns2 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads of the degeneration chain and the output mirror rows
cwsa sa vss 2f
cwsb sb vss 2f
cwda da vss 2f
cwnd nd vss 2f

.ends v2i
