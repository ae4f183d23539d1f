.subckt bias vbn vbp vdd vss

* beta multiplier
* unit nmos diode: vbn gives 10 uA in every unit mirror
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x unit against the resistor (k = 4)
xmn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit pmos: copies the branch current into the diode
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit pmos diode: vbp gives 10 uA in every unit mirror
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length trimmed for 10 uA at tt
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=8.1

* start-up
* weak pull-up of about 1 uA
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit nmos: pulls st down once vbn is up
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kicks current from vbp into the diode, reverse biased in operation
xms3 vbp st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load of the bias lines
cwn vbn vss 5f
cwp vbp vdd 5f
.ends bias
