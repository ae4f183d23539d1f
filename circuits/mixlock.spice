* mixlock analog top
* every block has its own supply pin so that the loop bench can read each block's current;
* the v2i output (ifine) and the ring control node (ctl) are joined by the level above for the same reason;
* refo is a port only for the benches' phase reads and must stay unloaded above; the logic is clocked from refc
* the integral dac sits beside this top on ctl and vbt, with its own supply, because its 140
* lines would take the top past 99 ports and ngspice misconnects every port from the 100th on
* without a message

.subckt mixlock ref refo refc cmp cnt_clk clk_out
+ band0 band1 band2 band3
+ gain0 gain1 gain2 gain3 gain4 nsel0 nsel1 mute trim_p trim_m
+ ifine ctl vbt
+ vdd_bias vdd_refbuf vdd_mixer vdd_amp vdd_v2i vdd_intdump vdd_comparator
+ vdd_ring vdd_outbuf vdd_div2 vdd_div456 vdd_dcc vss

* bias and reference
xbias vbn vbp vbt vdd_bias vss bias
xrefbuf ref refo refo_b refc vdd_refbuf vss refbuf

* detector
xmixer refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vdd_mixer vss mixer

* proportional path
xamp mixp mixn ampp ampn vbn vbp vdd_amp vss amp
xv2i ampp ampn gain0 gain1 gain2 gain3 gain4 ifine vbn vbp vdd_v2i vss v2i

* integral path front end
* the intdump leaves clk_b unused, so it is tied off rather than put on refo_b
xintdump mixp mixn refc vss vbn intp intn vdd_intdump vss intdump
xcomparator intp intn refc cmp vdd_comparator vss comparator

* oscillator
xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd_ring vss ring
xoutbuf p1 p2 p3 clk_dcc clk_div vdd_outbuf vss outbuf

* dividers
xdiv2a clk_div half half_b vdd_div2 vss div2
xdiv2b half cnt_clk quarter_b vdd_div2 vss div2
xdiv456 cnt_clk nsel0 nsel1 div div_b vdd_div456 vss div456

* output
xdcc clk_dcc clk_out vbn vbp vdd_dcc vss dcc

* wire loads, estimated from a 150 um x 100 um floorplan
cw_refo refo vss 6f
cw_refo_b refo_b vss 6f
cw_refc refc vss 8f
cw_mixp mixp vss 4f
cw_mixn mixn vss 4f
cw_ampp ampp vss 2f
cw_ampn ampn vss 2f
cw_ctl ctl vss 4f
cw_ifine ifine vss 2f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_clk_div clk_div vss 3f
cw_clk_dcc clk_dcc vss 3f
cw_cnt_clk cnt_clk vss 3f
cw_div div vss 4f
cw_div_b div_b vss 4f
cw_intp intp vss 2f
cw_intn intn vss 2f
cw_cmp cmp vss 4f
.ends mixlock
