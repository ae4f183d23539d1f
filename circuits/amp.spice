.subckt amp inp inn outp outn vbn vbp vdd vss

* tail
* 12 units, 60 uA a side
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* wide lvt keeps the tail in saturation at a 0.8 V input common mode, long for gain
xm1 on sn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 op sp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads
* gates at the output common mode sensed by rc1 and rc2, so the loads act as diodes for the common
* mode only and no separate common-mode loop is needed. the common mode is one lvt vsg below vdd,
* kept high because the v2i's tails sit below its input pair
xm3 on cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4 op cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrc1 op cm vss sky130_fd_pr__res_high_po_0p35 l=499
xrc2 on cm vss sky130_fd_pr__res_high_po_0p35 l=499
cwop op vss 3f
cwon on vss 3f

* input twin-t
* 40 k at dc like a plain input resistor, with a transmission zero at 1/(2 pi r c) that nulls the
* mixer's 100 mhz ripple whatever loads it. r/2 and 2c are two units in parallel, so the null
* depends on unit matching and moves only with the rc product over corners. units of 20 k and 74 ff
xrt1a inp tr1 vss sky130_fd_pr__res_high_po_0p35 l=19.25
xrt1b tr1 sn vss sky130_fd_pr__res_high_po_0p35 l=19.25
xct1a tr1 vss sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct1b tr1 vss sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct1c inp tc1 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct1d tc1 sn sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xrt1c tc1 vss vss sky130_fd_pr__res_high_po_0p35 l=19.25
xrt1d tc1 vss vss sky130_fd_pr__res_high_po_0p35 l=19.25
xrt2a inn tr2 vss sky130_fd_pr__res_high_po_0p35 l=19.25
xrt2b tr2 sp vss sky130_fd_pr__res_high_po_0p35 l=19.25
xct2a tr2 vss sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct2b tr2 vss sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct2c inn tc2 sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xct2d tc2 sp sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xrt2c tc2 vss vss sky130_fd_pr__res_high_po_0p35 l=19.25
xrt2d tc2 vss vss sky130_fd_pr__res_high_po_0p35 l=19.25

* feedback
* 240 k back for outp - outn = +5 (inp - inn), a ratio of 6 to make up the open-loop gain of about 40
xrf1 on sn vss sky130_fd_pr__res_high_po_0p35 l=241.5
xrf2 op sp vss sky130_fd_pr__res_high_po_0p35 l=241.5
* 21 ff across 240 k, a pole near 30 mhz that the amplifier's own roll-off brings to 17 mhz
xcf1 on sn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf2 op sp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* output rc
* 40 k and 147 ff, with the v2i gates a pole at 24 mhz
xrp1 op outp vss sky130_fd_pr__res_high_po_0p35 l=39.3
xrp2 on outn vss sky130_fd_pr__res_high_po_0p35 l=39.3
xcp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xcp2 outn vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

.ends amp
