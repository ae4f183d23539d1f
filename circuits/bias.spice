.subckt bias vbn vbp vbt vdd vss

* beta multiplier
* The mirror pair is lvt because a 1.8 V pmos diode needs 1.35 V at ss, 1.71 V, -40 C
* and would leave the 4x nmos in triode.
* unit nmos diode: vbn gives 10 uA in every unit mirror
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x unit against the resistor (k = 4)
xmn2 pb vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror, 1:1, its diode 0.92 V at ss, 1.71 V, -40 C
xmp1 vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length trimmed for 10 uA at tt
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=8.5

* vbp
* unit sink under the unit pmos diode, so the branch holds one threshold
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold loop
* The resistor carries the gate voltage of a wide lvt nmos in weak inversion, about
* -1700 ppm/K of current with the resistor's own coefficient.
* length sets about 8 uA at tt
xtr ta vss vss sky130_fd_pr__res_high_po_0p35 l=47
* wide for weak inversion and a steep gate voltage
xt2 tb ta vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower onto the resistor
xt1 tc tb ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt mirror for headroom above the follower
xtp1 tc tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp2 tb tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Dominant pole of the loop: 1.8 pF on tb, because the loop gain is about 12 and the
* wide nmos puts its second pole near 18 MHz; 0.8 pF still rang at ff, 1.89 V, -40 C.
xtcap tb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbt
* The threshold current and a beta share are summed. The ring at a fixed current runs
* 7 to 18 % faster at 125 C than at -40 C, less at ff than at ss, and the shares split that
* spread between the slow and fast corners.
* threshold share, 1.8x the loop
xsc ts tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.18 as=4.18 pd=29.58 ps=29.58
* beta share, about 5 uA at tt
xsb ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* summing diode and sink, two units each
xsn ts ts vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt vbt ts vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two unit pmos diodes: vbt gives 10 uA in every unit mirror at tt, 27 C
xpt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up of the beta multiplier
* weak pull-up of about 1 uA
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit nmos: pulls st down once vbn is up
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kicks current from pb into the diode, reverse biased in operation
xms3 pb st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up of the threshold loop
* The kick pulls tc to vss and not into ta: into ta it held the wide nmos on and tb low,
* a second stable state.
* weak pull-up of about 1 uA
xts1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt so that tb near 0.8 V turns it fully on at ss, -40 C
xts2 su tb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick
xts3 tc su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load of the bias lines
cwn vbn vss 5f
cwp vbp vdd 5f
cwt vbt vdd 5f
.ends bias
