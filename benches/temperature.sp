temperature hold: band chosen at one temperature extreme, integral code needed at the other
.param bandcode=0 daccode=1024
vdd vdd 0 {vdd}
.csparam vsup = {vdd}

* ring and outbuf on their own supply for the current reading
vsr vdd vddr 0

xbias vbn vbp vbt vdd 0 bias

* band code
vb0 band0 0 {vdd * (floor(bandcode / 1) - 2 * floor(bandcode / 2))}
vb1 band1 0 {vdd * (floor(bandcode / 2) - 2 * floor(bandcode / 4))}
vb2 band2 0 {vdd * (floor(bandcode / 4) - 2 * floor(bandcode / 8))}
vb3 band3 0 {vdd * floor(bandcode / 8)}

* integral code
vd0 d0 0 {vdd * (floor(daccode / 1) - 2 * floor(daccode / 2))}
vd1 d1 0 {vdd * (floor(daccode / 2) - 2 * floor(daccode / 4))}
vd2 d2 0 {vdd * (floor(daccode / 4) - 2 * floor(daccode / 8))}
vd3 d3 0 {vdd * (floor(daccode / 8) - 2 * floor(daccode / 16))}
vd4 d4 0 {vdd * (floor(daccode / 16) - 2 * floor(daccode / 32))}
vd5 d5 0 {vdd * (floor(daccode / 32) - 2 * floor(daccode / 64))}
vd6 d6 0 {vdd * (floor(daccode / 64) - 2 * floor(daccode / 128))}
vd7 d7 0 {vdd * (floor(daccode / 128) - 2 * floor(daccode / 256))}
vd8 d8 0 {vdd * (floor(daccode / 256) - 2 * floor(daccode / 512))}
vd9 d9 0 {vdd * (floor(daccode / 512) - 2 * floor(daccode / 1024))}
vd10 d10 0 {vdd * floor(daccode / 1024)}
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 idac vbt vdd 0 dac
vdm idac ctl 0

* proportional path at its midpoint, gain code 16, inputs near the amplifier output common mode
vmid vmid 0 {vdd - 0.78}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
xv2i vmid vmid g0 g1 g2 g3 g4 ctl vbn vbp vdd 0 v2i

xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vddr 0 ring
xout p1 p2 p3 clk_dcc clk_div vddr 0 outbuf

* loads: corrector with the spine input, first divider with the second one as caps
xdcc clk_dcc clk_out vbn vbp vdd 0 dcc
cspine clk_out 0 500f
xdiv clk_div q qb vdd 0 div2
cq q 0 3f
cqb qb 0 3f

* start-up kick, since the operating point is a balanced ring
ikick p1 0 pulse(0 200u 0 20p 20p 200p 1)

* keep only what is measured, since every run's plot stays in memory
.save v(clk_div)

.options method=trap
.control
set num_threads=1
let vh = vsup / 2
let target = 1.2
let full = 2047
let hold_pct = 1e3
let f_here = 0
let f_cal_mid = 0
let f_other_mid = 0
let f_zero = 0
let f_full = 0
let need = 0
let inner = 0
let margin = 0
let drift = 0
let trial = 0

* Each pass chooses the band at one extreme as the calibration does (binary
* search at mid-code, then the slower neighbour, nearest wins) and finds the
* code for the target at the other extreme in that band. Every reset restores
* the deck's own temperature, so the temperature is set after it. State lives
* in the const plot, because every tran opens a new one.
foreach pass 0 1
  if $pass eq 0
    set tcal = -40
    set tother = 125
    set side = cold
    set other = hot
  else
    set tcal = 125
    set tother = -40
    set side = hot
    set other = cold
  end

  * band search at mid-code
  set tnow = $tcal
  set code = 1024
  set found = 0
  foreach bit 8 4 2 1
    let const.trial = $found + $bit
    set band = "$&trial"
    alterparam bandcode = $band
    alterparam daccode = $code
    reset
    option temp=$tnow
    tran 12p 30n 0 12p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk_div)=vh rise=3
    meas tran t2 when v(clk_div)=vh rise=9
    if t2 le t1
      echo "temperature: band $band code $code at $tnow C has no frequency"
      quit 1
    end
    let f = 6 / (t2 - t1) / 1e9
    set fghz = "$&f"
    if $fghz ge target
      set found = $band
    end
  end

  * nearest of the found band and the next slower one
  set band = $found
  alterparam bandcode = $band
  alterparam daccode = $code
  reset
  option temp=$tnow
  tran 12p 30n 0 12p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=9
  if t2 le t1
    echo "temperature: band $band code $code at $tnow C has no frequency"
    quit 1
  end
  let f = 6 / (t2 - t1) / 1e9
  set fghz = "$&f"
  let const.f_here = $fghz
  set chosen = $found
  if $found lt 15
    let const.trial = $found + 1
    set band = "$&trial"
    alterparam bandcode = $band
    alterparam daccode = $code
    reset
    option temp=$tnow
    tran 12p 30n 0 12p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk_div)=vh rise=3
    meas tran t2 when v(clk_div)=vh rise=9
    if t2 le t1
      echo "temperature: band $band code $code at $tnow C has no frequency"
      quit 1
    end
    let f = 6 / (t2 - t1) / 1e9
    set fghz = "$&f"
    if abs($fghz - target) lt abs(f_here - target)
      set chosen = $band
      let const.f_here = $fghz
    end
  end
  set band = $chosen
  let const.f_cal_mid = f_here

  * the same band and code at the other extreme, then both ends of the code range
  set tnow = $tother
  alterparam bandcode = $band
  alterparam daccode = $code
  reset
  option temp=$tnow
  tran 12p 30n 0 12p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=9
  if t2 le t1
    echo "temperature: band $band code $code at $tnow C has no frequency"
    quit 1
  end
  let f = 6 / (t2 - t1) / 1e9
  set fghz = "$&f"
  let const.f_other_mid = $fghz
  set code = 0
  alterparam bandcode = $band
  alterparam daccode = $code
  reset
  option temp=$tnow
  tran 12p 30n 0 12p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=9
  if t2 le t1
    echo "temperature: band $band code $code at $tnow C has no frequency"
    quit 1
  end
  let f = 6 / (t2 - t1) / 1e9
  set fghz = "$&f"
  let const.f_zero = $fghz
  set code = 2047
  alterparam bandcode = $band
  alterparam daccode = $code
  reset
  option temp=$tnow
  tran 12p 30n 0 12p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk_div)=vh rise=3
  meas tran t2 when v(clk_div)=vh rise=9
  if t2 le t1
    echo "temperature: band $band code $code at $tnow C has no frequency"
    quit 1
  end
  let f = 6 / (t2 - t1) / 1e9
  set fghz = "$&f"
  let const.f_full = $fghz
  if f_full le f_zero
    echo "temperature: band $band does not rise with the integral code"
    quit 1
  end

  * code for the target, refined by one run inside the range
  let const.need = full * (target - f_zero) / (f_full - f_zero)
  if need gt 0 and need lt full
    let const.inner = floor(need + 0.5)
    set code = "$&inner"
    alterparam bandcode = $band
    alterparam daccode = $code
    reset
    option temp=$tnow
    tran 12p 30n 0 12p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk_div)=vh rise=3
    meas tran t2 when v(clk_div)=vh rise=9
    if t2 le t1
      echo "temperature: band $band code $code at $tnow C has no frequency"
      quit 1
    end
    let f = 6 / (t2 - t1) / 1e9
    set fghz = "$&f"
    if $fghz lt target
      let const.need = inner + (full - inner) * (target - $fghz) / (f_full - $fghz)
    else
      let const.need = inner * (target - f_zero) / ($fghz - f_zero)
    end
  end
  let const.margin = min(need, full - need) / full * 100
  let const.drift = (f_other_mid - f_cal_mid) / (f_full - f_zero) * 100
  echo "band_{$side} = $chosen"
  echo "code_{$other} = $&need"
  echo "hold_{$side}_pct = $&margin"
  echo "drift_{$side}_pct = $&drift"
  if margin lt hold_pct
    let const.hold_pct = margin
  end
end
echo "hold_pct = $&hold_pct"
.endc
.end
