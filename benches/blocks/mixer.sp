mixer: phase characteristic, mute offset and trim step at 50 MHz

.param skew=0 mute_lvl=0 trimp_lvl=0 trimm_lvl=0
vdd vdd 0 {vdd}
vblock vdd vddb 0

xbias vbn vbp vbt vdd 0 bias

* reference through the real receiver
vsrc src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rsrc src ref 50
xrefbuf ref refo refo_b refc vdd 0 refbuf
cref refo 0 6f
crefb refo_b 0 6f
* comparator clock, logic input and wire
crefc refc 0 40f

* divided clock through kit inverters, skew = 0 puts its rising edge 5 ns after refo
vdsrc dsrc 0 pulse(0 {vdd} {1.15n + 5n + skew} 100p 100p 9.9n 20n)
vdbsrc dbsrc 0 pulse({vdd} 0 {1.15n + 5n + skew} 100p 100p 9.9n 20n)
xi1n d1 dsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p d1 dsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi2n div d1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p div d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi3n d2 dbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p d2 dbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xi4n div_b d2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p div_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* control inputs
vmute mute 0 {mute_lvl * vdd}
vtrimp trim_p 0 {trimp_lvl * vdd}
vtrimm trim_m 0 {trimm_lvl * vdd}

xdut refo refo_b div div_b mute trim_p trim_m vbn mixp mixn vddb 0 mixer

* real loads: amplifier, intdump and the wires of the analog top
xamp mixp mixn ampp ampn vbn vbp vdd 0 amp
xintdump mixp mixn refc 0 vbn intp intn vdd 0 intdump
cwp mixp 0 4f
cwn mixn 0 4f

.options method=trap
.tran 5p 66n

.control
set num_threads=1
let npts = 5
let dly = vector(npts)
let avg = vector(npts)
let cmv = vector(npts)
let isup = vector(npts)
let held = vector(3)
let level = vector(2)
let k = 0
let j = 0
repeat 5
  let sk = (k - 2) * 0.2e-9
  alterparam skew = $&sk
  reset
  run
  let tr1 = -1
  let tr3 = -1
  let td = -1
  let ad = -99
  let ac = -99
  let ai = -1
  let vhalf = v(vdd) / 2
  meas tran tr1 when v(refo)=vhalf rise=2
  meas tran tr3 when v(refo)=vhalf rise=4
  meas tran td when v(div)=vhalf rise=2
  let dif = v(mixp) - v(mixn)
  let cm = (v(mixp) + v(mixn)) / 2
  meas tran ad avg dif from=tr1 to=tr3
  meas tran ac avg cm from=tr1 to=tr3
  meas tran ai avg i(vblock) from=tr1 to=tr3
  if (tr1 < 0 or tr3 < 0 or td < 0 or ad < -90 or ac < -90 or ai < 0)
    echo "error: a measure failed"
    quit 1
  end
  let dly[k] = td - tr1
  let avg[k] = ad
  let cmv[k] = ac
  let isup[k] = ai
  if (k = 2)
    let top = -1
    let bot = -1
    meas tran top max v(mixp) from=tr1 to=tr3
    meas tran bot min v(mixp) from=tr1 to=tr3
    if (top < 0 or bot < 0)
      echo "error: a measure failed"
      quit 1
    end
    let level[0] = top
    let level[1] = bot
  end
  let k = k + 1
end

* mute, then mute with each trim
repeat 3
  alterparam skew = 0
  alterparam mute_lvl = 1
  alterparam trimp_lvl = 0
  alterparam trimm_lvl = 0
  if (j = 1)
    alterparam trimp_lvl = 1
  end
  if (j = 2)
    alterparam trimm_lvl = 1
  end
  reset
  run
  let tr1 = -1
  let tr3 = -1
  let ad = -99
  let vhalf = v(vdd) / 2
  meas tran tr1 when v(refo)=vhalf rise=2
  meas tran tr3 when v(refo)=vhalf rise=4
  let dif = v(mixp) - v(mixn)
  meas tran ad avg dif from=tr1 to=tr3
  if (tr1 < 0 or tr3 < 0 or ad < -90)
    echo "error: a measure failed"
    quit 1
  end
  let held[j] = ad
  let j = j + 1
end

* slope and zero by least squares
let mx = mean(dly)
let my = mean(avg)
let slope = mean((dly - mx) * (avg - my)) / mean((dly - mx) * (dly - mx))
let kpd_v_per_rad = slope * 20e-9 / (2 * pi)
let zero_ns = (mx - my / slope - 5e-9) * 1e9
let cm_v = cmv[2]
let swing_v = level[0] - level[1]
let i_ua = isup[2] * 1e6
let mute_offset_mv = held[0] * 1e3
let trim_rad = (held[1] - held[0]) / kpd_v_per_rad
let trim_m_rad = (held[2] - held[0]) / kpd_v_per_rad

echo "kpd_v_per_rad = $&kpd_v_per_rad"
echo "zero_ns = $&zero_ns"
echo "cm_v = $&cm_v"
echo "swing_v = $&swing_v"
echo "trim_rad = $&trim_rad"
echo "trim_m_rad = $&trim_m_rad"
echo "mute_offset_mv = $&mute_offset_mv"
echo "i_ua = $&i_ua"
.endc
.end
