.subckt bias vbn vbp vbt vdd vss

* beta multiplier
* The mirror pair is lvt because a 1.8 V pmos diode needs 1.35 V at ss, 1.71 V, -40 C
* and leaves the 4x nmos in triode.
* unit nmos diode: vbn gives 10 uA in every unit mirror
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x unit against the resistor (k = 4)
xmn2 pb vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pmos mirror, 1:1
xmp1 vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length trimmed for 10 uA at tt
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=8.5

* vbp: unit pmos diode fed by a unit nmos sink
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbt: unit pmos diode for the ring and dac
xnt vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* weak pull-up of about 1 uA
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit nmos: pulls st down once vbn is up
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kicks current from pb into the diode, reverse biased in operation
xms3 pb st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load of the bias lines
cwn vbn vss 5f
cwp vbp vdd 5f
cwt vbt vdd 5f
.ends bias
