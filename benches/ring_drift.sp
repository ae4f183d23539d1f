ring_drift: ring frequency at a fixed band and mid code from -40 to 125 C on the vbt line
.param bandcode=3
vdd vdd 0 {vdd}
.csparam vsup = {vdd}
xbias vbn vbp vbt vdd 0 bias

* band code
vb0 band0 0 {vdd * (floor(bandcode / 1) - 2 * floor(bandcode / 2))}
vb1 band1 0 {vdd * (floor(bandcode / 2) - 2 * floor(bandcode / 4))}
vb2 band2 0 {vdd * (floor(bandcode / 4) - 2 * floor(bandcode / 8))}
vb3 band3 0 {vdd * floor(bandcode / 8)}

* integral code at mid-range (1024), coarse 31 and track 32 as the logic loads it,
* dac and ring base both on vbt
vdlo dlo 0 0
vdhi dhi 0 {vdd}
xdac dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dhi idac dump vbf vbt vdd 0 dac
xtrack0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo idac
+ dump vbf vdd dactrack
xtrack1 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi idac
+ dump vbf vdd dactrack
vdm idac ctl 0

* proportional path at its midpoint, gain code 16
vmid vmid 0 {vdd - 0.78}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
xv2i vmid vmid g0 g1 g2 g3 g4 ctl vbn vbp vdd 0 v2i

xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd 0 ring
xout p1 p2 p3 clk_dcc clk_div vdd 0 outbuf

* loads as in the ring bench
xdcc clk_dcc clk_out vbn vbp vdd 0 dcc
cspine clk_out 0 500f
xdiv clk_div q qb vdd 0 div2
cq q 0 3f
cqb qb 0 3f

* start-up kick, since the operating point is a balanced ring
ikick p1 0 pulse(0 200u 0 20p 20p 200p 1)

.options method=trap
.control
set num_threads=1
let vh = vsup / 2

* Each run lasts 13 periods of 1.2 GHz plus 2 ns with 50 steps a period; a ring below
* 0.55 GHz has no frequency.
* The band nearest 1.2 GHz is found at 27 C by bisection, then held at -40 and 125 C.
* Loop state is kept in shell variables because every tran opens a new plot, and the
* temperature is set after each reset because reset restores the deck's own.
setplot const
let fband = vector(16) * 0
set tstop = 2.5e-8
set tmax = 1.67e-11

set lo = 0
set hi = 15
repeat 4
  let mid = floor(($lo + $hi) / 2)
  set band = "$&mid"
  alterparam bandcode = $band
  reset
  option temp = 27
  tran $tmax $tstop 0 $tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=13
  if (t1 le 0 or t2 le t1)
    echo "error: band $band has no frequency"
    quit 1
  end
  let fghz = 10 / (t2 - t1) / 1e9
  let const.fband[$band] = fghz
  if fghz gt 1.2
    let next = $band + 1
    set lo = "$&next"
  else
    set hi = "$&mid"
  end
end
* lo is now the first band at or below 1.2 GHz unless every band is faster
setplot const
set best = $lo
if $lo gt 0
  let below = $lo - 1
  if fband[$lo] eq 0
    echo "error: band $lo was not run"
    quit 1
  end
  if fband[$&below] gt 0
    if abs(fband[$&below] - 1.2) lt abs(fband[$lo] - 1.2)
      let best = below
      set best = "$&best"
    end
  end
end

let fcold = -1
let froom = -1
let fhot = -1
alterparam bandcode = $best
foreach temperature -40 27 125
  reset
  option temp = $temperature
  tran $tmax $tstop 0 $tmax
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=13
  if (t1 le 0 or t2 le t1)
    echo "error: band $best at $temperature C has no frequency"
    quit 1
  end
  let fghz = 10 / (t2 - t1) / 1e9
  if $temperature eq -40
    let const.fcold = fghz
  end
  if $temperature eq 27
    let const.froom = fghz
  end
  if $temperature eq 125
    let const.fhot = fghz
  end
end

setplot const
let drift_band = $best
let f_cold_ghz = fcold
let f_room_ghz = froom
let f_hot_ghz = fhot
let drift_pct = (fhot - fcold) / froom * 100
let drift_abs_pct = abs(drift_pct)
echo "drift_band = $&drift_band"
echo "f_cold_ghz = $&f_cold_ghz"
echo "f_room_ghz = $&f_room_ghz"
echo "f_hot_ghz = $&f_hot_ghz"
echo "drift_pct = $&drift_pct"
echo "drift_abs_pct = $&drift_abs_pct"
.endc
.end
