div456: division ratios, duty, start-up from every state and race margin

.param fclk=300e6 sel0=0 sel1=0 s0=0 s1=0 s2=0
.csparam vsup = {vdd}

* top of the corner's span: the ring's highest frequency plus 20 %, picked by the supply,
* which tells tt, slow and fast apart
.csparam fring_top = {vdd > 1.85 ? 2.507e9 : (vdd < 1.75 ? 1.643e9 : 2.014e9)}

vdd vdd 0 {vdd}
vblock vdd vddb 0

* first divide-by-2 stand-in: ideal clock at twice fclk through an inverter sized as div2's q driver
vsrc src 0 pulse({vdd} 0 0 50p 50p {0.25/fclk-50p} {0.5/fclk})
xph half src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnh half src 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* second divide-by-2 drives cnt_clk as in the top
xdiv2 half cnt_clk quarter_b vdd 0 div2

vs0 nsel0 0 {sel0*vdd}
vs1 nsel1 0 {sel1*vdd}
xdut cnt_clk nsel0 nsel1 div div_b vddb 0 div456

* top loads: cnt_clk wire and counter input, mixer quad gates and wire
ccnt cnt_clk 0 8f
cla div 0 19f
clb div_b 0 19f

* power-up state of the three state flip-flops
.ic v(xdut.q0b)={s0*vdd} v(xdut.q1)={s1*vdd} v(xdut.q2b)={s2*vdd}

.options method=trap

.control
set num_threads=1
let vh = vsup / 2
let ratio_n4 = 0
let ratio_n5 = 0
let ratio_n6 = 0
let duty_n4_pct = 0
let duty_n5_pct = 0
let duty_n6_pct = 0
let i_ua = -1
let f450_ok = 1
let start_ok = 1

* race margin at the top of the corner's span
* A flip-flop's margin runs from the end of its own evaluation of an edge to the moment its
* data input leaves its rail by 10 % of the supply. A div456 master is shut against a falling
* input once ck is within 10 % of the supply, and against a rising one once ckb is within 10 %
* of ground. The divide-by-2's evaluation ends when its precharged node n2 is within 10 % of ground.
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let race_div456_ps = 1e6
let race_div2_ps = 1e6
let fcnt = fring_top / 4
let tper = 1 / fcnt
let settle = 6
let window = 12
let edges456 = 0
let edges2 = 0
let top_ok = 1

* divide-by-5 exercises both product terms of the next-state gate
let code = 1
alterparam fclk = $&fcnt
alterparam sel0 = 1
alterparam sel1 = 0
reset
let tstop = (settle + window) * tper
tran 5p $&tstop 0 5p

let n = length(time)
if time[n - 1] < 0.999 * tstop
  echo "error: the race-margin transient stopped early"
  quit 1
end
let ta = time[0,n-2]
let tb = time[1,n-1]

* rising crossings of the clocks and the end of each evaluation
let va = v(half)[0,n-2]
let vb = v(half)[1,n-1]
let m = (va lt vh) * (vb ge vh)
let t_half = m * (ta + (vh - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
let va = v(cnt_clk)[0,n-2]
let vb = v(cnt_clk)[1,n-1]
let m = (va lt vh) * (vb ge vh)
let t_cnt = m * (ta + (vh - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
let va = v(xdut.ck)[0,n-2]
let vb = v(xdut.ck)[1,n-1]
let m = (va lt vhi) * (vb ge vhi)
let t_shut_fall = m * (ta + (vhi - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
let va = v(xdut.ckb)[0,n-2]
let vb = v(xdut.ckb)[1,n-1]
let m = (va gt vlo) * (vb le vlo)
let t_shut_rise = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
let va = v(xdiv2.n2)[0,n-2]
let vb = v(xdiv2.n2)[1,n-1]
let m = (va gt vlo) * (vb le vlo)
let t_eval = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1

* every rising edge of div a whole number of ratios of counter clocks after the first
let va = v(div)[0,n-2]
let vb = v(div)[1,n-1]
let m = (va lt vh) * (vb ge vh) * (tb gt settle * tper)
let t_div = ta + (vh - va) / ((vb - va) * m + 1 - m) * (tb - ta)
let count = avg(m) * (vector(n - 1) + 1)
let phase = t_div * fcnt - (4 + code) * count
let spread = vecmax(m * phase - (1 - m) * 1e9) - vecmin(m * phase + (1 - m) * 1e9)
if (count[n - 2] < floor(window / (4 + code)) - 0.5 or spread > 0.25)
  let top_ok = 0
end

* departures of each data input from its rail
foreach name d0 d1 d2
  let va = v(xdut.$name)[0,n-2]
  let vb = v(xdut.$name)[1,n-1]
  let m = (va gt vhi) * (vb le vhi)
  let t_{$name}_fall = m * (ta + (vhi - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
  let m = (va lt vlo) * (vb ge vlo)
  let t_{$name}_rise = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
end
let va = v(quarter_b)[0,n-2]
let vb = v(quarter_b)[1,n-1]
let m = (va lt vlo) * (vb ge vlo)
let t_feedback = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1

* one half-clock period at a time, each holding at most one rising edge of half and of cnt_clk
let k = 2 * settle
while k < 2 * (settle + window)
  let t_start = k * tper / 2
  let t_end = t_start + tper / 2
  let t0 = vecmin(t_half + (t_half lt t_start) * 1)
  if t0 < t_end
    let t_node = vecmin(t_feedback + (t_feedback le t0) * 1 + (t_feedback gt t0 + tper / 4) * 1)
    if t_node < 1
      let t_done = vecmin(t_eval + (t_eval le t0) * 1)
      let race_div2_ps = min(race_div2_ps, (t_node - t_done) * 1e12)
      let edges2 = edges2 + 1
    end
  end
  let t0 = vecmin(t_cnt + (t_cnt lt t_start) * 1)
  if t0 < t_end
    foreach edge fall rise
      let t_shut = t_shut_$edge
      let t_done = vecmin(t_shut + (t_shut le t0) * 1)
      foreach name d0 d1 d2
        let t_in = t_{$name}_$edge
        let t_node = vecmin(t_in + (t_in le t0) * 1 + (t_in gt t0 + tper / 2) * 1)
        if t_node < 1
          let race_div456_ps = min(race_div456_ps, (t_node - t_done) * 1e12)
          let edges456 = edges456 + 1
        end
      end
    end
  end
  let k = k + 1
end
setplot const
destroy all

if (edges456 < 0.5 or edges2 < 0.5)
  echo "error: no data input changed in the race-margin window"
  quit 1
end
* a wrong count at the top of the span fails the margin as well
let race_margin_ps = min(race_div456_ps, race_div2_ps)
if top_ok < 0.5
  let race_margin_ps = -1000
end
echo "race_div456_ps = $&race_div456_ps"
echo "race_div2_ps = $&race_div2_ps"
echo "race_margin_ps = $&race_margin_ps"

* ratio and duty for each select code at 300 MHz, then at 450 MHz
let k = 0
while k < 6
  let code = k % 3
  let sel0 = code eq 1
  let sel1 = code eq 2
  let fclk = 300e6
  if k > 2
    let fclk = 450e6
  end
  alterparam fclk = $&fclk
  alterparam sel0 = $&sel0
  alterparam sel1 = $&sel1
  reset
  let tper = 1 / fclk
  let tstop = 40 * tper
  let tmax = tper / 50
  tran $&tmax $&tstop 0 $&tmax
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let tstart = 20 * tper
  meas tran r1 when v(div)=vh rise=1 td=tstart
  meas tran r2 when v(div)=vh rise=2 td=tstart
  meas tran f1 when v(div)=vh fall=1 td=r1
  if (r1 < 0 or r2 < 0 or f1 < 0)
    echo "error: a measure failed"
    quit 1
  end
  let ratio = (r2 - r1) * fclk
  let duty = (f1 - r1) / (r2 - r1) * 100
  if k = 0
    let ratio_n4 = ratio
    let duty_n4_pct = duty
  end
  if k = 1
    let ratio_n5 = ratio
    let duty_n5_pct = duty
    meas tran iblk_a avg i(vblock) from=r1 to=r2
    let i_ua = iblk_a * 1e6
  end
  if k = 2
    let ratio_n6 = ratio
    let duty_n6_pct = duty
  end
  if k > 2
    if abs(ratio - 4 - code) > 0.01
      let f450_ok = 0
    end
  end
  let k = k + 1
end

* every select code from each of the eight power-up states
let k = 0
while k < 24
  let code = floor(k / 8)
  let state = k % 8
  let sel0 = code eq 1
  let sel1 = code eq 2
  let s0 = state % 2
  let s1 = floor(state / 2) % 2
  let s2 = floor(state / 4)
  alterparam fclk = 300e6
  alterparam sel0 = $&sel0
  alterparam sel1 = $&sel1
  alterparam s0 = $&s0
  alterparam s1 = $&s1
  alterparam s2 = $&s2
  reset
  tran 60p 100n 0 60p
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(div)=vh rise=1 td=50n
  meas tran r2 when v(div)=vh rise=2 td=50n
  if (r1 < 0 or r2 < 0)
    let start_ok = 0
  else
    if abs((r2 - r1) * 300e6 - 4 - code) > 0.01
      let start_ok = 0
    end
  end
  let k = k + 1
end

echo "ratio_n4 = $&ratio_n4"
echo "ratio_n5 = $&ratio_n5"
echo "ratio_n6 = $&ratio_n6"
echo "duty_n4_pct = $&duty_n4_pct"
echo "duty_n5_pct = $&duty_n5_pct"
echo "duty_n6_pct = $&duty_n6_pct"
echo "f450_ok = $&f450_ok"
echo "start_ok = $&start_ok"
echo "i_ua = $&i_ua"
.endc
.end
