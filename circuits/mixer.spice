.subckt mixer refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vdd vss

* input buffers
xmbn mute_b mute vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp mute_b mute vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpn trim_p_b trim_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtpp trim_p_b trim_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmn trim_m_b trim_m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtmp trim_m_b trim_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quad gate drive
* nand2 with mute_b, so mute forces both quad gates high and each load takes half the tail
* current whatever the reference does. 2 um devices drive two quad gates with edges near 100 ps
xqa1 qa div_b na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa2 na mute_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa3 qa div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa4 qa mute_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb1 qb div nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb2 nb mute_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb3 qb div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb4 qb mute_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwqa qa vss 2f
cwqb qb vss 2f

* quad delay
* a 2 x 2 um mim on each quad gate delays the quad by as much as the reference pair lags, because the
* pair's current must first settle the quad's common-source node; without it the detector zero sits 16 to 33 ps late
cdqa qa vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cdqb qb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reference gate drive
* same nand2 and sizing as the quad drive with the second input tied high, because a gate delay
* in one pair alone moves the detector zero off quadrature
xra1 ra refo_b nra vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra2 nra vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra3 ra refo_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra4 ra vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1 rb refo nrb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb2 nrb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb3 rb refo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4 rb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwra ra vss 2f
cwrb rb vss 2f

* tail
* 16 units, 160 uA, plus 60 uA from the trim cells while they are off
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference pair
* rail-to-rail gates switch 220 uA fully at every corner
xra ca ra tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb cb rb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quad
* current goes to ln while refo xor div is high, which makes mixp - mixn positive
xq1 lp qa ca vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 ln qb ca vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 ln qa cb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq4 lp qb cb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
* 1.72 kohm: 220 uA gives 0.38 V, for 0.20 V/rad after the level shift and the amplifier load
xrlp vdd lp vss sky130_fd_pr__res_high_po_1p41 l=6.3
xrln vdd ln vss sky130_fd_pr__res_high_po_1p41 l=6.3
cwlp lp vss 3f
cwln ln vss 3f

* trim cells
* 3 units each. off, the cell current joins the tail. on, a pmos bypasses the quad into one load,
* so the trim step tracks Kpd over corners, since both scale with the unit current
xtps tp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpt tp trim_p_b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpl tp trim_p_b ln vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtms tm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmt tm trim_m_b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtml tm trim_m_b lp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift
* wide lvt followers keep mixp and mixn above 0.8 V at the slow corner; 3 units each
xfp vdd lp mixp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfn vdd ln mixn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsp mixp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn mixn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mixer
