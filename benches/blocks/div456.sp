div456: division ratios, duty, start-up from every state

.param fclk=300e6 sel0=0 sel1=0 s0=0 s1=0 s2=0
.csparam vsup = {vdd}
vdd vdd 0 {vdd}
vblock vdd vddb 0

* vco/4 clock at 1.2 GHz, 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
vs0 nsel0 0 {sel0*vdd}
vs1 nsel1 0 {sel1*vdd}
xdut clk nsel0 nsel1 div div_b vddb 0 div456

* mixer quad gates
cla div 0 15f
clb div_b 0 15f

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
