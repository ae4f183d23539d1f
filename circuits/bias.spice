.subckt bias vbn vbp vbt vdd vss

* beta multiplier
* The mirror pair is lvt because a 1.8 V pmos diode at ss, 1.71 V, -40 C would leave
* the 4x nmos in triode.
* unit nmos diode: vbn gives 10 uA in every unit mirror
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x unit against the resistor (k = 4)
xmn2 pb vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror, 1:1
xmp1 vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length trimmed for 10 uA at tt
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=8.5

* vbp
* unit sink under the unit pmos diode, so the branch holds one threshold
xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold loop
* The resistor carries the gate voltage of a wide lvt nmos in weak inversion, a current
* that falls with temperature.
* length sets about 8 uA at tt
xtr ta vss vss sky130_fd_pr__res_high_po_0p35 l=47
* wide for weak inversion and a steep gate voltage
xt2 tb ta vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower onto the resistor
xt1 tc tb ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt mirror for headroom above the follower
xtp1 tc tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp2 tb tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.8 pF on tb sets the dominant pole, because by hand estimate the loop gain is about 12
* and the wide nmos puts the second pole near 18 MHz. With 0.8 pF the loop rang at ff,
* 1.89 V, -40 C.
xtcap tb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbt
* The threshold current and a beta share are summed. The ring at a fixed current runs
* faster when hot, more at ss than at ff, and the shares were set on the ring so that its
* drift at the slow and fast corners is about equal and opposite.
* threshold share, twice 1.8x the loop, since the ring leg is scaled by two for noise
xsc ts tc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 m=2 ad=4.18 as=4.18 pd=29.58 ps=29.58
* beta share, about 10 uA at tt
xsb ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* summing diode and sink, four units each
xsn ts ts vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt vtd ts vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four unit pmos diodes: vbt gives 10 uA in every unit mirror at tt, 27 C
xpt vtd vtd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbt filter
* The ring's control current is mirrored about 19 times from this branch, so the flicker
* noise of the summing mirror and the beta multiplier set the loop's jitter. 1 Mohm and
* the 7.2 pF reservoir hold the vbt line to a 22 kHz corner.
xtf vtd vbt vss sky130_fd_pr__res_high_po_0p35 l=1000
* fast start
* The switch bypasses the filter until the weak vbp source has charged ft past the
* inverter, about 2.5 us after the vbt leg comes up, so vbt settles at power-up and
* not over the filter's 7 us time constant. The nmos switch gets the full supply on its
* gate because vbt sits near 0.55 V at tt.
xfc ft vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xfk ft vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp fs ft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn fs ft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs vtd fs vbt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer reset
* The timer is held at 0 V while the vbt diode carries less than about 80 % of its sink's
* current, so every start, and every dip that takes the vbt leg out, gets the full bypass.
* The beta multiplier's start-up node would miss a dip to 1.0 V, because the lvt mirror
* keeps running there and the node stays low.
* copy of the vbt diode at an eighth, 5 uA at tt
xfu leg_up vtd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink at a tenth of the summing diode, 4 uA at tt
xfm leg_up ts vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* minimum inverter
xfip leg_down leg_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfin leg_down leg_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clears the 1.5 pF in tens of ns, long to keep its leakage far below the timer's charge current
xfr ft leg_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* vbt reservoir
* 7.2 pf to vdd. Without it the vbt line, loaded by the ring base and the dac mirrors,
* oscillated near 12 mhz in the whole top and swung the ring by about 2 mhz rms.
xdect vdd vbt sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
.ends bias
