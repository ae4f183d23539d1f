dividers: div2, div2 and div456 at N = 16, 20 and 24 over the ring's range
.param fin=1.2e9
vdd vdd 0 {vdd}
.csparam vsup = {vdd}

* ring stand-in: three phases in the ring's stage order, p2 and p3 a third of a period apart
* The schematic ring at tt and 0.99 GHz swings within 30 mV of the rails and rises 20 to 80 %
* in 0.22 of its period. A full-swing sine rises in 0.21 of it and, unlike ramps, puts no
* breakpoints in the transient.
vp1 p1 0 sin({vdd / 2} {vdd / 2} {fin} 0 0 0)
vp2 p2 0 sin({vdd / 2} {vdd / 2} {fin} 0 0 120)
vp3 p3 0 sin({vdd / 2} {vdd / 2} {fin} 0 0 -120)

* N = 16
vsel16a nsel0_16 0 0
vsel16b nsel1_16 0 0
xbuf16 p1 p2 p3 dcc16 clk16 vdd 0 outbuf
xdiva16 clk16 half16 halfb16 vdd 0 div2
xdivb16 half16 cnt16 quarterb16 vdd 0 div2
xdiv16 cnt16 nsel0_16 nsel1_16 div16 divb16 vdd 0 div456

* loads of the top: corrector input gates 5 fF, counter clock input 5 fF,
* mixer quad gates 15 fF, and the top's wire estimates on clk_dcc, clk_div, cnt_clk, div and div_b
cdcc16 dcc16 0 8f
cclk16 clk16 0 3f
ccnt16 cnt16 0 8f
cdiv16 div16 0 19f
cdivb16 divb16 0 19f

* N = 20
vsel20a nsel0_20 0 {vdd}
vsel20b nsel1_20 0 0
xbuf20 p1 p2 p3 dcc20 clk20 vdd 0 outbuf
xdiva20 clk20 half20 halfb20 vdd 0 div2
xdivb20 half20 cnt20 quarterb20 vdd 0 div2
xdiv20 cnt20 nsel0_20 nsel1_20 div20 divb20 vdd 0 div456
cdcc20 dcc20 0 8f
cclk20 clk20 0 3f
ccnt20 cnt20 0 8f
cdiv20 div20 0 19f
cdivb20 divb20 0 19f

* N = 24
vsel24a nsel0_24 0 0
vsel24b nsel1_24 0 {vdd}
xbuf24 p1 p2 p3 dcc24 clk24 vdd 0 outbuf
xdiva24 clk24 half24 halfb24 vdd 0 div2
xdivb24 half24 cnt24 quarterb24 vdd 0 div2
xdiv24 cnt24 nsel0_24 nsel1_24 div24 divb24 vdd 0 div456
cdcc24 dcc24 0 8f
cclk24 clk24 0 3f
ccnt24 cnt24 0 8f
cdiv24 div24 0 19f
cdivb24 divb24 0 19f

.save v(half16) v(cnt16) v(div16) v(half20) v(cnt20) v(div20) v(half24) v(cnt24) v(div24)

.options method=trap

.control
set num_threads=1

* input frequencies in GHz, steps of about 10 %, the same list at every corner
setplot const
compose flist values 0.35 0.385 0.42 0.465 0.51 0.56 0.62 0.68 0.75 0.82 0.90 0.99 1.09 1.20 1.32 1.45 1.60 1.76 1.93 2.12 2.34 2.60
let nf = length(flist)
let vh = vsup / 2
let pass16 = vector(nf) * 0
let pass20 = vector(nf) * 0
let pass24 = vector(nf) * 0
let divs = vector(3)
let fin_hz = 0
let fghz = 0
let ok = 0
let ok16 = 0
let ok20 = 0
let ok24 = 0
let stage = 0

* 12 input periods of settling, then a window of 72
* The chains start from the operating point and divide correctly from the sixth input period on.
* The stimulus has no noise, so once settled the outputs repeat with their own period, and the
* window's three periods at N = 24 (4.5 at N = 16) show any period that differs.
let settle = 12
let window = 72

let k = 0
while k < nf
  let fin_hz = flist[k] * 1e9
  alterparam fin = $&fin_hz
  reset
  let tper = 1 / fin_hz
  let tstop = (settle + window) * tper
  * The step is held to 40 ps at low frequency, because the edges there are as sharp as at
  * 1.2 GHz. The race margins are read at 5 ps in the block benches, not here.
  let tmax = min(tper / 25, 40e-12)
  tran $&tmax $&tstop 0 $&tmax

  let n = length(time)
  let fghz = flist[k]
  if time[n - 1] < 0.999 * tstop
    echo "error: the transient at $&fghz GHz stopped early"
    quit 1
  end
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let w = tb gt settle * tper

  * every rising edge of a stage's output must lie a whole number of its division ratio
  * of input periods after the first one in the window, within a quarter of an input period
  foreach ratio 16 20 24
    let divs[0] = 2
    let divs[1] = 4
    let divs[2] = $ratio
    let ok = 1
    let stage = 0
    foreach node half$ratio cnt$ratio div$ratio
      let ndiv = divs[stage]
      let va = 0
      let vb = 0
      let va = v($node)[0,n-2]
      let vb = v($node)[1,n-1]
      let r = (va lt vh) * (vb ge vh) * w
      let tc = ta + (vh - va) / ((vb - va) * r + 1 - r) * (tb - ta)
      let count = avg(r) * (vector(n - 1) + 1)
      let edges = count[n - 2]
      let phase = tc * fin_hz - ndiv * count
      let spread = vecmax(r * phase - (1 - r) * 1e9) - vecmin(r * phase + (1 - r) * 1e9)
      let hi = vecmax(vb * w)
      let lo = vecmin(vb + (1 - w) * vsup)
      if (edges < floor(window / ndiv) - 0.5 or spread > 0.25 or hi < 0.9 * vsup or lo > 0.1 * vsup)
        let ok = 0
      end
      let stage = stage + 1
    end
    let pass{$ratio}[k] = ok
  end
  let ok16 = pass16[k]
  let ok20 = pass20[k]
  let ok24 = pass24[k]
  echo "point $&fghz GHz, pass at N 16 20 24: $&ok16 $&ok20 $&ok24"

  setplot const
  destroy all
  let k = k + 1
end

* contiguous passing run around 1.2 GHz for each ratio
* A ratio that fails at 1.2 GHz reports 99 GHz as its lowest and 0 as its highest, so that
* both range rows fail.
let i12 = -1
let k = 0
while k < nf
  if abs(flist[k] - 1.2) < 1e-6
    let i12 = k
  end
  let k = k + 1
end
if i12 < 0
  echo "error: 1.2 GHz is not in the list"
  quit 1
end

let f_low_ghz = 0
let f_high_ghz = 1e3
let fail_points = 0
let low = 0
let high = 0
let below = 0
let above = 0
foreach ratio 16 20 24
  let pass = pass$ratio
  let fail_points = fail_points + floor(nf - mean(pass) * nf + 0.5)
  let flow = 99
  let fhigh = 0
  if pass[i12] > 0.5
    let low = i12
    let below = low - 1
    while below >= 0
      if pass[below] < 0.5
        break
      end
      let low = below
      let below = low - 1
    end
    let high = i12
    let above = high + 1
    while above < nf
      if pass[above] < 0.5
        break
      end
      let high = above
      let above = high + 1
    end
    let flow = flist[low]
    let fhigh = flist[high]
  end
  echo "f_low_{$ratio}_ghz = $&flow"
  echo "f_high_{$ratio}_ghz = $&fhigh"
  let f_low_ghz = max(f_low_ghz, flow)
  let f_high_ghz = min(f_high_ghz, fhigh)
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "fail_points = $&fail_points"
.endc
.end
