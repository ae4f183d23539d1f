refbuf: duty, skew and delay at 50 MHz

vdd vdd 0 {vdd}
.csparam vsup = {vdd}
vblock vdd vddb 0

* 50 MHz reference through 50 ohm, 100 ps edges
vsrc src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rsrc src ref 50
xdut ref refo refo_b vddb 0 refbuf

* mixer pair, intdump, comparator and logic loads
cla refo 0 40f
clb refo_b 0 40f

.options method=trap
.tran 2p 101n

.control
set num_threads=1
run
let vh = vsup / 2
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tbf = -1
let tbr = -1
let tin = -1
let iblk_a = -1
meas tran tr1 when v(refo)=vh rise=3
meas tran tf1 when v(refo)=vh fall=3
meas tran tr2 when v(refo)=vh rise=4
meas tran tbf when v(refo_b)=vh fall=3
meas tran tbr when v(refo_b)=vh rise=3
meas tran tin when v(ref)=vh rise=3
meas tran iblk_a avg i(vblock) from=tr1 to=tr2
if (tr1 < 0 or tf1 < 0 or tr2 < 0 or tbf < 0 or tbr < 0 or tin < 0 or iblk_a < 0)
  echo "error: a measure failed"
  quit 1
end
let duty_pct = (tf1 - tr1) / (tr2 - tr1) * 100
let skew_rise = abs(tr1 - tbf) * 1e12
let skew_fall = abs(tf1 - tbr) * 1e12
let skew_ps = skew_rise
if (skew_fall > skew_rise)
  let skew_ps = skew_fall
end
let i_ua = iblk_a * 1e6
let delay_ps = (tr1 - tin) * 1e12
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "i_ua = $&i_ua"
echo "delay_ps = $&delay_ps"
.endc
.end
