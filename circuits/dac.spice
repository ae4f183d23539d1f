.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 iout vbt vdd vss

* input inverters, minimum size
xip0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip5 db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5 db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip6 db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin6 db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip7 db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin7 db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip8 db8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin8 db8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip9 db9 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin9 db9 d9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip10 db10 d10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin10 db10 d10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* true copies for the steering switches
xbp0 dt0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0 dt0 db0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 dt1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 dt1 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 dt2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 dt2 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 dt3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3 dt3 db3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4 dt4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn4 dt4 db4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp5 dt5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn5 dt5 db5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp6 dt6 db6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn6 dt6 db6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp7 dt7 db7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn7 dt7 db7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp8 dt8 db8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn8 dt8 db8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp9 dt9 db9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn9 dt9 db9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp10 dt10 db10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn10 dt10 db10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarse units of 32 lsb (6.4 uA at tt, two devices a unit), length trimmed from the vbt unit
* ratio for a full scale of about 400 uA, three quarters of the ring's base current
xsc5 s5 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc6 s6 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc7 s7 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc8 s8 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc9 s9 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc10 s10 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine reference
* One coarse unit is mirrored into a diode of 32 fine units, so the carry from d4 to d5
* depends on matching and not on the ratio of two different geometries.
xref nr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf vbf nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine units of 1 lsb (198 nA at tt, two devices a unit), long for matching at low current
xsf0 s0 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf1 s1 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf2 s2 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf3 s3 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf4 s4 vbf vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches at twice minimum length, since minimum-length switches leak about one lsb at 125 C
* Every source conducts all the time, into iout or into the dump diode, so its drain node
* stays put and dumps no stored charge into the ring's control node on a carry. Coarse
* switches scale with their unit count to give every coarse source the same drain voltage.
xsw0 iout db0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw0 dump dt0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 iout db1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw1 dump dt1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 iout db2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw2 dump dt2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 iout db3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw3 dump dt3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 iout db4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw4 dump dt4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5 iout db5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw5 dump dt5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6 iout db6 s6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw6 dump dt6 s6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw7 iout db7 s7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw7 dump dt7 s7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8 iout db8 s8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw8 dump dt8 s8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9 iout db9 s9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw9 dump dt9 s9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10 iout db10 s10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw10 dump dt10 s10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump diode, the ring's control diode stack per unit current so the dump sits near ctl
xdd1 dump dump dd1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xdd2 dd1 dump dd2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xdd3 dd2 dump vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0

* wire load of the output bus
cw iout vss 5f
.ends
