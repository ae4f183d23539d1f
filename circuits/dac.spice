.subckt dac c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 iout dump vbf vbt vdd vss
* Integral DAC of 2048 LSB, coarse part (architecture, section Integral DAC): six binary
* lines c0..c5 of 32, 64 .. 1024 LSB, the tracking cells' reference line vbf and the dump
* diode that both parts share. The tracking part is 64 one-LSB cells in two dactrack
* cells of 32. The logic registers every line and its complement (cb) on one reference
* edge, so the DAC holds no inverters. A pfet switch conducts with its gate low: the output
* switch takes the complement and the dump switch the line itself.
* Every source conducts all the time, into iout or into the dump diode, so its drain
* node stays put and dumps no stored charge into the ring's control node on a step.
* mult follows m on matched devices: the kit's mismatch divides by sqrt(l*w*mult),
* so an m-unit device carries the averaged threshold error of m units.

* coarse units of 32 lsb (6.4 uA at tt), two w=3.1 l=2.2 pfets on vbt a unit: four times
* the area of the binary DAC's units, for about 0.5 lsb of error a unit
xsc0 sc0 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc1 sc1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc2 sc2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc3 sc3 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc4 sc4 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc5 sc5 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coarse switches at twice minimum length, since minimum-length switches leak about one
* lsb at 125 C; they scale with the unit count so every coarse source sees the same drain
xsw0 iout cb0 sc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw0 dump c0 sc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 iout cb1 sc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw1 dump c1 sc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 iout cb2 sc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw2 dump c2 sc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 iout cb3 sc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw3 dump c3 sc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 iout cb4 sc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw4 dump c4 sc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5 iout cb5 sc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw5 dump c5 sc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tracking reference: a copy of one coarse unit mirrored into a diode of 32 tracking
* cells, so 32 cells match a coarse step by construction over process and temperature,
* and the re-centring's error is matching alone
xref nr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nmos mirror of 36 um2 a device, for a ratio error near 0.5 % (0.2 lsb at a re-centring)
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf vbf nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* diode of 32 cells, 0.2 uA each at tt
xpf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump diode, the ring's control diode stack per unit current so the dump sits near ctl
xdd1 dump dump dd1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xdd2 dd1 dump dd2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xdd3 dd2 dump vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0

* wire load of the output bus along the 64 cells
cw iout vss 10f
.ends
