div2: two dividers in cascade, frequency range and current

.param fin=1.2e9
vdd vdd 0 {vdd}
.csparam vsup = {vdd}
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
