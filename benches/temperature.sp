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

* integral code, split into coarse and tracking codes as the logic loads it, every line with its complement
.param dcoarse={min(max(floor((daccode - 16) / 32), 0), 63)}
.param dtrack={daccode - 32 * dcoarse}
vc0 c0 0 {vdd * (floor(dcoarse / 1) - 2 * floor(dcoarse / 2))}
vcb0 cb0 0 {vdd * (1 - (floor(dcoarse / 1) - 2 * floor(dcoarse / 2)))}
vc1 c1 0 {vdd * (floor(dcoarse / 2) - 2 * floor(dcoarse / 4))}
vcb1 cb1 0 {vdd * (1 - (floor(dcoarse / 2) - 2 * floor(dcoarse / 4)))}
vc2 c2 0 {vdd * (floor(dcoarse / 4) - 2 * floor(dcoarse / 8))}
vcb2 cb2 0 {vdd * (1 - (floor(dcoarse / 4) - 2 * floor(dcoarse / 8)))}
vc3 c3 0 {vdd * (floor(dcoarse / 8) - 2 * floor(dcoarse / 16))}
vcb3 cb3 0 {vdd * (1 - (floor(dcoarse / 8) - 2 * floor(dcoarse / 16)))}
vc4 c4 0 {vdd * (floor(dcoarse / 16) - 2 * floor(dcoarse / 32))}
vcb4 cb4 0 {vdd * (1 - (floor(dcoarse / 16) - 2 * floor(dcoarse / 32)))}
vc5 c5 0 {vdd * (floor(dcoarse / 32) - 2 * floor(dcoarse / 64))}
vcb5 cb5 0 {vdd * (1 - (floor(dcoarse / 32) - 2 * floor(dcoarse / 64)))}
vt0 t0 0 {vdd * (dtrack > 0)}
vtb0 tb0 0 {vdd * (dtrack <= 0)}
vt1 t1 0 {vdd * (dtrack > 1)}
vtb1 tb1 0 {vdd * (dtrack <= 1)}
vt2 t2 0 {vdd * (dtrack > 2)}
vtb2 tb2 0 {vdd * (dtrack <= 2)}
vt3 t3 0 {vdd * (dtrack > 3)}
vtb3 tb3 0 {vdd * (dtrack <= 3)}
vt4 t4 0 {vdd * (dtrack > 4)}
vtb4 tb4 0 {vdd * (dtrack <= 4)}
vt5 t5 0 {vdd * (dtrack > 5)}
vtb5 tb5 0 {vdd * (dtrack <= 5)}
vt6 t6 0 {vdd * (dtrack > 6)}
vtb6 tb6 0 {vdd * (dtrack <= 6)}
vt7 t7 0 {vdd * (dtrack > 7)}
vtb7 tb7 0 {vdd * (dtrack <= 7)}
vt8 t8 0 {vdd * (dtrack > 8)}
vtb8 tb8 0 {vdd * (dtrack <= 8)}
vt9 t9 0 {vdd * (dtrack > 9)}
vtb9 tb9 0 {vdd * (dtrack <= 9)}
vt10 t10 0 {vdd * (dtrack > 10)}
vtb10 tb10 0 {vdd * (dtrack <= 10)}
vt11 t11 0 {vdd * (dtrack > 11)}
vtb11 tb11 0 {vdd * (dtrack <= 11)}
vt12 t12 0 {vdd * (dtrack > 12)}
vtb12 tb12 0 {vdd * (dtrack <= 12)}
vt13 t13 0 {vdd * (dtrack > 13)}
vtb13 tb13 0 {vdd * (dtrack <= 13)}
vt14 t14 0 {vdd * (dtrack > 14)}
vtb14 tb14 0 {vdd * (dtrack <= 14)}
vt15 t15 0 {vdd * (dtrack > 15)}
vtb15 tb15 0 {vdd * (dtrack <= 15)}
vt16 t16 0 {vdd * (dtrack > 16)}
vtb16 tb16 0 {vdd * (dtrack <= 16)}
vt17 t17 0 {vdd * (dtrack > 17)}
vtb17 tb17 0 {vdd * (dtrack <= 17)}
vt18 t18 0 {vdd * (dtrack > 18)}
vtb18 tb18 0 {vdd * (dtrack <= 18)}
vt19 t19 0 {vdd * (dtrack > 19)}
vtb19 tb19 0 {vdd * (dtrack <= 19)}
vt20 t20 0 {vdd * (dtrack > 20)}
vtb20 tb20 0 {vdd * (dtrack <= 20)}
vt21 t21 0 {vdd * (dtrack > 21)}
vtb21 tb21 0 {vdd * (dtrack <= 21)}
vt22 t22 0 {vdd * (dtrack > 22)}
vtb22 tb22 0 {vdd * (dtrack <= 22)}
vt23 t23 0 {vdd * (dtrack > 23)}
vtb23 tb23 0 {vdd * (dtrack <= 23)}
vt24 t24 0 {vdd * (dtrack > 24)}
vtb24 tb24 0 {vdd * (dtrack <= 24)}
vt25 t25 0 {vdd * (dtrack > 25)}
vtb25 tb25 0 {vdd * (dtrack <= 25)}
vt26 t26 0 {vdd * (dtrack > 26)}
vtb26 tb26 0 {vdd * (dtrack <= 26)}
vt27 t27 0 {vdd * (dtrack > 27)}
vtb27 tb27 0 {vdd * (dtrack <= 27)}
vt28 t28 0 {vdd * (dtrack > 28)}
vtb28 tb28 0 {vdd * (dtrack <= 28)}
vt29 t29 0 {vdd * (dtrack > 29)}
vtb29 tb29 0 {vdd * (dtrack <= 29)}
vt30 t30 0 {vdd * (dtrack > 30)}
vtb30 tb30 0 {vdd * (dtrack <= 30)}
vt31 t31 0 {vdd * (dtrack > 31)}
vtb31 tb31 0 {vdd * (dtrack <= 31)}
vt32 t32 0 {vdd * (dtrack > 32)}
vtb32 tb32 0 {vdd * (dtrack <= 32)}
vt33 t33 0 {vdd * (dtrack > 33)}
vtb33 tb33 0 {vdd * (dtrack <= 33)}
vt34 t34 0 {vdd * (dtrack > 34)}
vtb34 tb34 0 {vdd * (dtrack <= 34)}
vt35 t35 0 {vdd * (dtrack > 35)}
vtb35 tb35 0 {vdd * (dtrack <= 35)}
vt36 t36 0 {vdd * (dtrack > 36)}
vtb36 tb36 0 {vdd * (dtrack <= 36)}
vt37 t37 0 {vdd * (dtrack > 37)}
vtb37 tb37 0 {vdd * (dtrack <= 37)}
vt38 t38 0 {vdd * (dtrack > 38)}
vtb38 tb38 0 {vdd * (dtrack <= 38)}
vt39 t39 0 {vdd * (dtrack > 39)}
vtb39 tb39 0 {vdd * (dtrack <= 39)}
vt40 t40 0 {vdd * (dtrack > 40)}
vtb40 tb40 0 {vdd * (dtrack <= 40)}
vt41 t41 0 {vdd * (dtrack > 41)}
vtb41 tb41 0 {vdd * (dtrack <= 41)}
vt42 t42 0 {vdd * (dtrack > 42)}
vtb42 tb42 0 {vdd * (dtrack <= 42)}
vt43 t43 0 {vdd * (dtrack > 43)}
vtb43 tb43 0 {vdd * (dtrack <= 43)}
vt44 t44 0 {vdd * (dtrack > 44)}
vtb44 tb44 0 {vdd * (dtrack <= 44)}
vt45 t45 0 {vdd * (dtrack > 45)}
vtb45 tb45 0 {vdd * (dtrack <= 45)}
vt46 t46 0 {vdd * (dtrack > 46)}
vtb46 tb46 0 {vdd * (dtrack <= 46)}
vt47 t47 0 {vdd * (dtrack > 47)}
vtb47 tb47 0 {vdd * (dtrack <= 47)}
vt48 t48 0 {vdd * (dtrack > 48)}
vtb48 tb48 0 {vdd * (dtrack <= 48)}
vt49 t49 0 {vdd * (dtrack > 49)}
vtb49 tb49 0 {vdd * (dtrack <= 49)}
vt50 t50 0 {vdd * (dtrack > 50)}
vtb50 tb50 0 {vdd * (dtrack <= 50)}
vt51 t51 0 {vdd * (dtrack > 51)}
vtb51 tb51 0 {vdd * (dtrack <= 51)}
vt52 t52 0 {vdd * (dtrack > 52)}
vtb52 tb52 0 {vdd * (dtrack <= 52)}
vt53 t53 0 {vdd * (dtrack > 53)}
vtb53 tb53 0 {vdd * (dtrack <= 53)}
vt54 t54 0 {vdd * (dtrack > 54)}
vtb54 tb54 0 {vdd * (dtrack <= 54)}
vt55 t55 0 {vdd * (dtrack > 55)}
vtb55 tb55 0 {vdd * (dtrack <= 55)}
vt56 t56 0 {vdd * (dtrack > 56)}
vtb56 tb56 0 {vdd * (dtrack <= 56)}
vt57 t57 0 {vdd * (dtrack > 57)}
vtb57 tb57 0 {vdd * (dtrack <= 57)}
vt58 t58 0 {vdd * (dtrack > 58)}
vtb58 tb58 0 {vdd * (dtrack <= 58)}
vt59 t59 0 {vdd * (dtrack > 59)}
vtb59 tb59 0 {vdd * (dtrack <= 59)}
vt60 t60 0 {vdd * (dtrack > 60)}
vtb60 tb60 0 {vdd * (dtrack <= 60)}
vt61 t61 0 {vdd * (dtrack > 61)}
vtb61 tb61 0 {vdd * (dtrack <= 61)}
vt62 t62 0 {vdd * (dtrack > 62)}
vtb62 tb62 0 {vdd * (dtrack <= 62)}
vt63 t63 0 {vdd * (dtrack > 63)}
vtb63 tb63 0 {vdd * (dtrack <= 63)}
xdac c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 idac dump vbf vbt vdd 0 dac
xtrack0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12
+ tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30
+ tb31 idac dump vbf vdd dactrack
xtrack1 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40
+ tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58
+ tb59 tb60 tb61 tb62 tb63 idac dump vbf vdd dactrack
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
