refbuf: duty, skew and delay at 50 MHz with the loads of the analog top

vdd vdd 0 {vdd}
.csparam vsup = {vdd}
vblock vdd vddb 0

* 50 MHz reference through 50 ohm, 100 ps edges
vsrc src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rsrc src ref 50
xdut ref refo refo_b refc vddb 0 refbuf

* the blocks that load each output, as in the analog top
xbias vbn vbp vbt vdd 0 bias
vdiv div 0 0
vdiv_b div_b 0 {vdd}
vmute mute 0 0
xmixer refo refo_b div div_b mute 0 0 vbn mixp mixn vdd 0 mixer
xintdump mixp mixn refc 0 vbn intp intn vdd 0 intdump
xcomparator intp intn refc cmp vdd 0 comparator
ccmp cmp 0 10f

* logic clock input
xlogicn logic_b refc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlogicp logic_b refc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wires
cw_refo refo 0 6f
cw_refo_b refo_b 0 6f
cw_refc refc 0 8f

.options method=trap
.tran 2p 101n 0 2p

.control
set num_threads=1
run
let vh = vsup / 2
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tbf = -1
let tbr = -1
let tcr = -1
let tin = -1
let edge_refo = -1
let edge_refc = -1
let iblk_a = -1
meas tran tr1 when v(refo)=vh rise=3
meas tran tf1 when v(refo)=vh fall=3
meas tran tr2 when v(refo)=vh rise=4
meas tran tbf when v(refo_b)=vh fall=3
meas tran tbr when v(refo_b)=vh rise=3
meas tran tcr when v(refc)=vh rise=3
meas tran tin when v(ref)=vh rise=3
meas tran edge_refo trig v(refo) val=0.1*vsup rise=3 targ v(refo) val=0.9*vsup rise=3
meas tran edge_refc trig v(refc) val=0.1*vsup rise=3 targ v(refc) val=0.9*vsup rise=3
meas tran iblk_a avg i(vblock) from=tr1 to=tr2
if (tr1 < 0 or tf1 < 0 or tr2 < 0 or tbf < 0 or tbr < 0 or tcr < 0 or tin < 0 or iblk_a < 0 or edge_refo < 0 or edge_refc < 0)
  echo "error: a measure failed"
  quit 1
end

* the falling complement edge belongs to the rising true edge, and the other way round
let duty_pct = (tf1 - tr1) / (tr2 - tr1) * 100
let skew_rise = abs(tr1 - tbf) * 1e12
let skew_fall = abs(tf1 - tbr) * 1e12
let skew_ps = skew_rise
if (skew_fall > skew_rise)
  let skew_ps = skew_fall
end
let i_ua = iblk_a * 1e6
let delay_ps = (tr1 - tin) * 1e12
let refc_lag_ps = (tcr - tr1) * 1e12
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "i_ua = $&i_ua"
echo "delay_ps = $&delay_ps"
echo "refc_lag_ps = $&refc_lag_ps"
let edge_refo_ps = edge_refo * 1e12
let edge_refc_ps = edge_refc * 1e12
echo "edge_refo_ps = $&edge_refo_ps"
echo "edge_refc_ps = $&edge_refc_ps"
.endc
.end
