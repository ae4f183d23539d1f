ring settle: frequency count 20 ns after start and again at 1.4 us
.param bandcode=3 gaincode=16

vdd vdd 0 {vdd}
.csparam vsup = {vdd}
xbias vbn vbp vbt vdd 0 bias

* codes
vb0 band0 0 {vdd * (floor(bandcode / 1) - 2 * floor(bandcode / 2))}
vb1 band1 0 {vdd * (floor(bandcode / 2) - 2 * floor(bandcode / 4))}
vb2 band2 0 {vdd * (floor(bandcode / 4) - 2 * floor(bandcode / 8))}
vb3 band3 0 {vdd * floor(bandcode / 8)}
vg0 g0 0 {vdd * (floor(gaincode / 1) - 2 * floor(gaincode / 2))}
vg1 g1 0 {vdd * (floor(gaincode / 2) - 2 * floor(gaincode / 4))}
vg2 g2 0 {vdd * (floor(gaincode / 4) - 2 * floor(gaincode / 8))}
vg3 g3 0 {vdd * (floor(gaincode / 8) - 2 * floor(gaincode / 16))}
vg4 g4 0 {vdd * floor(gaincode / 16)}

* proportional path from the muted mixer, reference still, as the calibration counts
vrefo refo 0 {vdd}
vrefo_b refo_b 0 0
vmute mute 0 {vdd}
vtrim_p trim_p 0 0
vtrim_m trim_m 0 0
xmixer refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vdd 0 mixer
xamp mixp mixn ampp ampn vbn vbp vdd 0 amp
xv2i ampp ampn g0 g1 g2 g3 g4 ctl vbn vbp vdd 0 v2i
* integral code 800, coarse 24 and track 32 as the logic loads it
vdlo dlo 0 0
vdhi dhi 0 {vdd}
xdac dlo dlo dlo dhi dhi dlo dhi dhi dhi dlo dlo dhi ctl dump vbf vbt vdd 0 dac
xtrack0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo ctl
+ dump vbf vdd dactrack
xtrack1 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi ctl
+ dump vbf vdd dactrack

* oscillator, counter clock and the corrector with the spine input
xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd 0 ring
xout p1 p2 p3 clk_dcc clk_div vdd 0 outbuf
xdiva clk_div half half_b vdd 0 div2
xdivb half cnt_clk quarter_b vdd 0 div2
vn0 nsel0 0 0
vn1 nsel1 0 {vdd}
xdiv456 cnt_clk nsel0 nsel1 div div_b vdd 0 div456
xdcc clk_dcc clk_out vbn vbp vdd 0 dcc
cspine clk_out 0 500f

* start-up kick, since the operating point is a balanced ring
ikick p1 0 pulse(0 200u 0 20p 20p 200p 1)

* keep only what is measured: the run is long
.save v(cnt_clk) v(xring.cb12)

* the klu solver gives the same counts as the default one in less time
.options method=trap gminsteps=0 klu
.control
set num_threads=1
let vh = vsup / 2
tran 20p 1.42u 0 16p

* twelve counter periods from 20 ns and from 1.35 us
let t_early_first = 0
let t_early_last = 0
let t_late_first = 0
let t_late_last = 0
meas tran t_early_first when v(cnt_clk)=vh rise=1 td=20n
meas tran t_early_last when v(cnt_clk)=vh rise=13 td=20n
meas tran t_late_first when v(cnt_clk)=vh rise=1 td=1.35u
meas tran t_late_last when v(cnt_clk)=vh rise=13 td=1.35u
if t_early_last le t_early_first or t_late_last le t_late_first
  echo "ring_settle: counter clock missing"
  quit 1
end
let f_early = 48 / (t_early_last - t_early_first)
let f_late = 48 / (t_late_last - t_late_first)
let f_early_mhz = f_early / 1e6
let f_late_mhz = f_late / 1e6
let settle_mhz = abs(f_late - f_early) / 1e6

* off plate of the first stage, held at the node's mean
let plate_early = -1
let plate_late = -1
let plate_max = -1
let plate_min = -1
meas tran plate_early avg v(xring.cb12) from=t_early_first to=t_early_last
meas tran plate_late avg v(xring.cb12) from=t_late_first to=t_late_last
meas tran plate_max max v(xring.cb12) from=t_early_first to=t_late_last
meas tran plate_min min v(xring.cb12) from=t_early_first to=t_late_last
if plate_early lt 0 or plate_late lt 0 or plate_max lt 0
  echo "ring_settle: plate measure failed"
  quit 1
end
echo "f_early_mhz = $&f_early_mhz"
echo "f_late_mhz = $&f_late_mhz"
echo "settle_mhz = $&settle_mhz"
echo "plate_early_v = $&plate_early"
echo "plate_late_v = $&plate_late"
echo "plate_max_v = $&plate_max"
echo "plate_min_v = $&plate_min"
.endc
.end
