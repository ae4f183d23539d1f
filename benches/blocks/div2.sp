div2: two dividers in cascade, frequency range, current and race margin

.param fin=1.2e9
vdd vdd 0 {vdd}
.csparam vsup = {vdd}

* top of the corner's span: the ring's highest frequency plus 20 %, picked by the supply,
* which tells tt, slow and fast apart
.csparam fring_top = {vdd > 1.85 ? 2.507e9 : (vdd < 1.75 ? 1.643e9 : 2.014e9)}
vblock vdd vddb 0

* ring output buffer stand-in with 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 100p 100p {0.5/fin-100p} {1/fin})

xd1 clk q1 qb1 vddb 0 div2
xd2 q1 q2 qb2 vddb 0 div2

* div456 input and the counter clock bridge on q2
cl2 q2 0 15f
cb1 qb1 0 2f
cb2 qb2 0 2f

.options method=trap

.control
set num_threads=1
let vh = vsup / 2

* frequency search in 0.1 GHz steps, stopped at the first failure
* the search ends at 3.5 GHz because the 100 ps edges leave almost no flat top beyond it
let f_max_ghz = 0
let f_min_ok = 0
let i_ua = -1
let fghz = 0.3
let step = 0
while step < 32
  let fin_hz = fghz * 1e9
  alterparam fin = $&fin_hz
  reset
  let tper = 1 / fin_hz
  let tstop = 61 * tper
  let tmax = tper / 100
  tran $&tmax $&tstop 0 $&tmax

  * rising edges of q1 and q2 over 40 input periods after 20 periods of settling
  let n = length(time)
  let t = time[1,n-1]
  let w = (t gt 20.5 * tper) * (t lt 60.5 * tper)
  let e1 = (v(q1)[1,n-1] gt vh) - (v(q1)[0,n-2] gt vh)
  let e2 = (v(q2)[1,n-1] gt vh) - (v(q2)[0,n-2] gt vh)
  let c1 = mean((e1 gt 0.5) * w) * length(w)
  let c2 = mean((e2 gt 0.5) * w) * length(w)
  let q1w = v(q1)[1,n-1]
  let hi1 = vecmax(q1w * w)
  let lo1 = vecmin(q1w + (1 - w) * vsup)
  let pass = 0
  if (abs(c1 - 20) < 0.5 and abs(c2 - 10) < 0.5 and hi1 > 0.9 * vsup and lo1 < 0.1 * vsup)
    let pass = 1
  end

  if step = 0
    let f_min_ok = pass
    let fghz = 0.5
  else
    if pass = 0
      break
    end
    let f_max_ghz = fghz
    let fghz = fghz + 0.1
  end
  let step = step + 1
end

* race margin of each stage at the top of the corner's span
* A stage's margin runs from its precharged node n2 falling within 10 % of ground to its
* fed-back input qb rising by 10 % of the supply, after the same rising clock edge.
setplot const
let race_margin_ps = 1e6
let edges = 0
let fin_hz = fring_top
alterparam fin = $&fin_hz
reset
let tper = 1 / fin_hz
let settle = 8
let window = 32
let tstop = (settle + window) * tper
tran 5p $&tstop 0 5p
let n = length(time)
if time[n - 1] < 0.999 * tstop
  echo "error: the race-margin transient stopped early"
  quit 1
end
let ta = time[0,n-2]
let tb = time[1,n-1]
let vlo = 0.1 * vsup
foreach stage 1 2
  let vclock = v(clk) * ($stage eq 1) + v(q1) * ($stage eq 2)
  let va = vclock[0,n-2]
  let vb = vclock[1,n-1]
  let m = (va lt vh) * (vb ge vh)
  let t_clock = m * (ta + (vh - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
  let va = v(xd{$stage}.n2)[0,n-2]
  let vb = v(xd{$stage}.n2)[1,n-1]
  let m = (va gt vlo) * (vb le vlo)
  let t_eval = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1
  let va = v(qb{$stage})[0,n-2]
  let vb = v(qb{$stage})[1,n-1]
  let m = (va lt vlo) * (vb ge vlo)
  let t_feedback = m * (ta + (vlo - va) / ((vb - va) * m + 1 - m) * (tb - ta)) + (1 - m) * 1

  * one clock period at a time, each holding one rising edge of the stage's clock
  let period = $stage * tper
  let k = settle / $stage
  while k < (settle + window) / $stage
    let t_start = k * period
    let t0 = vecmin(t_clock + (t_clock lt t_start) * 1)
    if t0 < t_start + period
      let t_node = vecmin(t_feedback + (t_feedback le t0) * 1 + (t_feedback gt t0 + period / 2) * 1)
      if t_node < 1
        let t_done = vecmin(t_eval + (t_eval le t0) * 1)
        let race_margin_ps = min(race_margin_ps, (t_node - t_done) * 1e12)
        let edges = edges + 1
      end
    end
    let k = k + 1
  end
end
if edges < 0.5
  echo "error: no fed-back input changed in the race-margin window"
  quit 1
end
echo "race_margin_ps = $&race_margin_ps"
setplot const
destroy all

* supply current of the pair at 1.2 GHz
alterparam fin = 1.2e9
reset
tran 8p 50n 0 8p
meas tran iblk_a avg i(vblock) from=10n to=50n
let i_ua = iblk_a * 1e6

echo "f_max_ghz = $&f_max_ghz"
echo "f_min_ok = $&f_min_ok"
echo "i_ua = $&i_ua"
.endc
.end
