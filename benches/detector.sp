detector: integral path decisions against divided-clock delay around quadrature

.options method=trap

* dly moves the divided clock, skew0 centres the sweep on quadrature at the mixer pins
.param dly=0 skew0=0
.param tdiv={5n + 5n + skew0 + dly}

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

vmute mute 0 0
vtrimp trim_p 0 0
vtrimm trim_m 0 0

* detector and integral path, wired as in the analog top
xmixer refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vdd vss mixer
xintdump mixp mixn refc vss vbn intp intn vdd vss intdump
xcomparator intp intn refc cmp vdd vss comparator

* loads of the analog top: wires, amplifier input, logic bridges
cw_refo refo vss 6f
cw_refo_b refo_b vss 6f
cw_refc refc vss 8f
cw_mixp mixp vss 4f
cw_mixn mixn vss 4f
cw_div div vss 4f
cw_div_b div_b vss 4f
cw_intp intp vss 2f
cw_intn intn vss 2f
cw_cmp cmp vss 4f
camp_p mixp vss 20f
camp_n mixn vss 20f
clogic_refc refc vss 10f
clogic_cmp cmp vss 10f

.control
set num_threads=1
save v(refo) v(div) v(cmp) v(mixp) v(mixn)

* refo and div crossings at dly = 0 set the centre
tran 10p 30n
let tref = -1
let tdv = -1
meas tran tref when v(refo)=0.9 rise=1
meas tran tdv when v(div)=0.9 rise=1
if ( tref < 0 | tdv < 0 )
  echo "error: refo or div edge missing"
  quit 1
end
let skew0 = 5n - (tdv - tref)
alterparam skew0 = $&skew0
destroy all

* the 13 coarse points, then 5 halvings of the step where the up share passes 50 %
let points = 18
let delay = vector(points)
let share = vector(points)
let mix_mean = vector(points)
let delay[0] = -300p
let idx = 1
repeat 12
  let delay[idx] = delay[idx-1] + 50p
  let idx = idx + 1
end

* decisions of rising edges 65 to 205 ns, read by the logic on the falling edge after
let idx = 0
let lo = 0
let hi = 0
repeat 18
  if ( idx = 13 )
    let lo = -1
    let k = 0
    repeat 12
      if ( lo < 0 & share[k] < 50 & share[k+1] >= 50 )
        let lo = k
      end
      let k = k + 1
    end
    if ( lo < 0 )
      echo "error: up share never passes 50 %"
      quit 1
    end
    let hi = lo + 1
  end
  if ( idx >= 13 )
    let delay[idx] = (delay[lo] + delay[hi])/2
  end
  let dnow = delay[idx]
  alterparam dly = $&dnow
  reset
  tran 50p 216n
  let ups = 0
  let n = 0
  repeat 8
    let tread = 75n + n*20n
    let c = -99
    meas tran c find v(cmp) at=$&tread
    if ( c < -90 )
      echo "error: cmp missing at $&tread"
      quit 1
    end
    if ( c > 0.5*v(vdd)[0] )
      let ups = ups + 1
    end
    let n = n + 1
  end
  let vmix = v(mixp) - v(mixn)
  let m = -99
  meas tran m avg vmix from=65n to=205n
  if ( m < -90 )
    echo "error: mixer mean missing"
    quit 1
  end
  let share[idx] = 100*ups/8
  let mix_mean[idx] = m
  let dnow_ps = dnow*1e12
  let snow = share[idx]
  echo "point: dly_ps = $&dnow_ps up_pct = $&snow"
  destroy $curplot
  if ( idx >= 13 )
    if ( share[idx] >= 50 )
      let hi = idx
    else
      let lo = idx
    end
  end
  let idx = idx + 1
end

* crossings, interpolated over the final bracket
let cross = delay[lo] + (50 - share[lo])*(delay[hi] - delay[lo])/(share[hi] - share[lo])
let cross_ps = cross*1e12
let up_share_lead_pct = share[0]
let up_share_lag_pct = share[12]
let mix_zero_ps = 1e6
let k = 0
repeat 12
  if ( mix_mean[k] < 0 & mix_mean[k+1] >= 0 )
    let mix_zero_ps = 1e12*(delay[k] - mix_mean[k]*(delay[k+1] - delay[k])/(mix_mean[k+1] - mix_mean[k]))
  end
  let k = k + 1
end
if ( mix_zero_ps > 1e5 )
  echo "error: mixer mean never crosses zero"
  quit 1
end
echo "cross_ps = $&cross_ps"
echo "up_share_lag_pct = $&up_share_lag_pct"
echo "up_share_lead_pct = $&up_share_lead_pct"
let cross_to_mix_ps = cross_ps - mix_zero_ps
echo "mix_zero_ps = $&mix_zero_ps"
echo "cross_to_mix_ps = $&cross_to_mix_ps"
quit 0
.endc

.end
