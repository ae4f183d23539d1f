chain: detector to ring control, ripple in lock and small-signal response

.options method=trap

* code is the v2i gain code; skew0 puts the divided clock at quadrature at the mixer pins
.param code=14 skew0=0
.param tdiv={5n + 5n + skew0}
.param b0={floor(code) - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbn vbp vbt vdd vss bias

* reference through the real receiver, rising at 5 ns + k x 20 ns at the source
vsrc src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rsrc src ref 50
xrefbuf ref refo refo_b refc vdd vss refbuf

* divided clock through kit inverters, as div456 would deliver it
vdsrc dsrc 0 pulse(0 {vdd} {tdiv} 100p 100p 9.9n 20n)
vdbsrc dbsrc 0 pulse({vdd} 0 {tdiv} 100p 100p 9.9n 20n)
xi1n d1 dsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p d1 dsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi2n div d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p div d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi3n d2 dbsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p d2 dbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi4n div_b d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p div_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* muted for the ac run, live for the transient
vmute mute 0 {vdd}
vtrimp trim_p 0 0
vtrimm trim_m 0 0

xmixer refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vdd vss mixer
xintdump mixp mixn refc vss vbn intp intn vdd vss intdump
xcomparator intp intn refc cmp vdd vss comparator

* ac test signal in series with the mixer outputs, zero in the transient
vsp inp mixp dc 0 ac 0.5
vsn inn mixn dc 0 ac -0.5

xamp inp inn ampp ampn vbn vbp vdd vss amp

vg0 g0 0 {vdd*b0}
vg1 g1 0 {vdd*b1}
vg2 g2 0 {vdd*b2}
vg3 g3 0 {vdd*b3}
vg4 g4 0 {vdd*b4}
xv2i ampp ampn g0 g1 g2 g3 g4 ifine vbn vbp vdd vss v2i
viout ifine ctl 0

* ring control node, copied from the ring: base mirror, a mid-code dac share, the diode,
* the pmos leg and the three starving gates with their drains near the stage sources
xbase ctl vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=72 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1 ctl ctl nd1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnd2 nd1 ctl nd2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnd3 nd2 ctl vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=18 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnm1 vpg ctl nm1 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnm2 nm1 ctl nm2 vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xnm3 nm2 ctl vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.3 m=6 ad=3.538 as=3.538 pd=25.0 ps=25.0
xpd1 vpg vpg pd1 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpd2 pd1 vpg pd2 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpd3 pd2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.3 m=6 ad=2.436 as=2.436 pd=17.38 ps=17.38
vsn_stage sn 0 0.3
xns1 sn ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xns2 sn ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xns3 sn ctl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads of the analog top
cw_refo refo vss 6f
cw_refo_b refo_b vss 6f
cw_refc refc vss 8f
cw_mixp mixp vss 4f
cw_mixn mixn vss 4f
cw_div div vss 4f
cw_div_b div_b vss 4f
cw_ampp ampp vss 2f
cw_ampn ampn vss 2f
cw_ifine ifine vss 2f
cw_ctl ctl vss 4f
cw_intp intp vss 2f
cw_intn intn vss 2f
clogic_refc refc vss 10f
clogic_cmp cmp vss 10f

.control
set num_threads=1

* small-signal path, mixer output to v2i current and ctl voltage
op
let ctl_v = v(ctl)
echo "ctl_v = $&ctl_v"
ac dec 40 100k 1g
let vin = v(inp) - v(inn)
let h = i(viout) / vin
let hc = v(ctl) / vin
let hmag = abs(h)
let hcmag = abs(hc)
let hph = 180 / pi * cph(h)
let h0 = hmag[0]
let hc0 = hcmag[0]
let ph0 = hph[0]
let hnorm = hmag / h0
let hcnorm = hcmag / hc0
let hcph = 180 / pi * cph(hc)
let hcph0 = hcph[0]
let g22 = -1
let p22 = -999
let pc22 = -999
let a50 = -1
let a100 = -1
let ac100 = -1
meas ac g22 find hmag at=2.2e6
meas ac p22 find hph at=2.2e6
meas ac pc22 find hcph at=2.2e6
meas ac a50 find hnorm at=50e6
meas ac a100 find hnorm at=100e6
meas ac ac100 find hcnorm at=100e6
if ( g22 < 0 | p22 < -900 | pc22 < -900 | a50 < 0 | a100 < 0 | ac100 < 0 )
  echo "error: an ac measure failed"
  quit 1
end
let path_dc_uav = h0 * 1e6
let path_2m2_uav = g22 * 1e6
let lag_2m2_deg = ph0 - p22
let lag_ctl_2m2_deg = hcph0 - pc22
let att50_ac_db = 20 * log10(a50)
let att100_ac_db = 20 * log10(a100)
let att100_ctl_ac_db = 20 * log10(ac100)
echo "path_dc_uav = $&path_dc_uav"
echo "path_2m2_uav = $&path_2m2_uav"
echo "lag_2m2_deg = $&lag_2m2_deg"
echo "lag_ctl_2m2_deg = $&lag_ctl_2m2_deg"
echo "att50_ac_db = $&att50_ac_db"
echo "att100_ac_db = $&att100_ac_db"
echo "att100_ctl_ac_db = $&att100_ctl_ac_db"
set gmdc = "$&path_dc_uav"
destroy all

* quadrature: divided clock edge 5 ns after refo at the mixer pins
alter vmute dc = 0
tran 10p 30n
let tref = -1
let tdv = -1
meas tran tref when v(refo)=0.9 rise=1
meas tran tdv when v(div)=0.9 rise=1
if ( tref < 0 | tdv < 0 )
  echo "error: refo or div edge missing"
  quit 1
end
let skew = 5n - (tdv - tref)
alterparam skew0 = $&skew
destroy all
reset
alter vmute dc = 0

* ripple over 80 ns (eight 100 MHz cycles) after 100 ns of settling
save v(mixp) v(mixn) v(ctl) i(viout) v(vbt) v(vbn)
tran 10p 180n 0 10p
linearize v(mixp) v(mixn) v(ctl) i(viout) v(vbt) v(vbn)
let t = time
let w = (t ge 99.995n) & (t lt 179.995n)
let nw = mean(w)
let npts = length(w) * nw
if ( npts < 7999 | npts > 8001 )
  echo "error: ripple window is not 8000 points"
  quit 1
end
let tm = mean(w * t) / nw
let tv = mean(w * (t - tm)^2) / nw
let c1 = cos(2 * pi * 50e6 * t)
let s1 = sin(2 * pi * 50e6 * t)
let c2 = cos(2 * pi * 100e6 * t)
let s2 = sin(2 * pi * 100e6 * t)

* each signal loses its mean and slope over the window before the fourier sums
let x = v(mixp) - v(mixn)
let mix_mean_mv = 1e3 * mean(w * x) / nw
let xd = x - mean(w * x) / nw - (mean(w * (t - tm) * x) / nw) / tv * (t - tm)
let mix100_mv = 2e3 * sqrt((mean(w * xd * c2) / nw)^2 + (mean(w * xd * s2) / nw)^2)
let x = i(viout)
let iout_mean_ua = 1e6 * mean(w * x) / nw
let xd = x - mean(w * x) / nw - (mean(w * (t - tm) * x) / nw) / tv * (t - tm)
let i50_ua = 2e6 * sqrt((mean(w * xd * c1) / nw)^2 + (mean(w * xd * s1) / nw)^2)
let i100_ua = 2e6 * sqrt((mean(w * xd * c2) / nw)^2 + (mean(w * xd * s2) / nw)^2)
let x = v(ctl)
let xd = x - mean(w * x) / nw - (mean(w * (t - tm) * x) / nw) / tv * (t - tm)
let ctl50_uv = 2e6 * sqrt((mean(w * xd * c1) / nw)^2 + (mean(w * xd * s1) / nw)^2)
let ctl100_uv = 2e6 * sqrt((mean(w * xd * c2) / nw)^2 + (mean(w * xd * s2) / nw)^2)
let x = v(vbt)
let xd = x - mean(w * x) / nw - (mean(w * (t - tm) * x) / nw) / tv * (t - tm)
let vbt100_uv = 2e6 * sqrt((mean(w * xd * c2) / nw)^2 + (mean(w * xd * s2) / nw)^2)
let x = v(vbn)
let xd = x - mean(w * x) / nw - (mean(w * (t - tm) * x) / nw) / tv * (t - tm)
let vbn100_uv = 2e6 * sqrt((mean(w * xd * c2) / nw)^2 + (mean(w * xd * s2) / nw)^2)
let gmdc = $gmdc
let att100_db = 20 * log10(i100_ua / (mix100_mv * 1e-3 * gmdc))

echo "mix100_mv = $&mix100_mv"
echo "mix_mean_mv = $&mix_mean_mv"
echo "i50_ua = $&i50_ua"
echo "i100_ua = $&i100_ua"
echo "ctl50_uv = $&ctl50_uv"
echo "ctl100_uv = $&ctl100_uv"
echo "vbt100_uv = $&vbt100_uv"
echo "vbn100_uv = $&vbn100_uv"
echo "iout_mean_ua = $&iout_mean_ua"
echo "att100_db = $&att100_db"
quit 0
.endc

.end
