outbuf: tap delay, edges and current at 1.2 GHz with the dcc and div2 as loads
.param fin=1.2e9 tedge=250p
vdd vdd 0 {vdd}
.csparam vsup = {vdd}
.csparam tcyc = {1 / fin}

* outbuf on its own supply for the current reading
vsb vdd vddb 0

xbias vbn vbp vbt vdd 0 bias

* ring nodes stand-in: three phases 120 degrees apart with ring-like ramps
vp1 p1 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5 / fin - tedge} {1 / fin})
vp2 p2 0 pulse(0 {vdd} {1 / (3 * fin)} {tedge} {tedge} {0.5 / fin - tedge} {1 / fin})
vp3 p3 0 pulse(0 {vdd} {2 / (3 * fin)} {tedge} {tedge} {0.5 / fin - tedge} {1 / fin})

xout p1 p2 p3 clk_dcc clk_div vddb 0 outbuf

* real loads
xdcc clk_dcc clk_out vbn vbp vdd 0 dcc
cspine clk_out 0 500f
xdiv clk_div q qb vdd 0 div2
cq q 0 3f
cqb qb 0 3f

.options method=trap
.control
set num_threads=1
let vh = vsup / 2
let vlo = vsup * 0.2
let vhi = vsup * 0.8
let tstep = tcyc / 200
tran $&tstep 20n 0 $&tstep

* the tap inverts twice, so outputs follow p1
let tpd_dcc = 0
let tpd_div = 0
let tr_dcc = 0
let tf_dcc = 0
let tr_div = 0
let tf_div = 0
let i_avg = 0
meas tran tpd_dcc trig v(p1) val=vh rise=10 targ v(clk_dcc) val=vh rise=10
meas tran tpd_div trig v(p1) val=vh rise=10 targ v(clk_div) val=vh rise=10
meas tran tr_dcc trig v(clk_dcc) val=vlo rise=10 targ v(clk_dcc) val=vhi rise=10
meas tran tf_dcc trig v(clk_dcc) val=vhi fall=10 targ v(clk_dcc) val=vlo fall=10
meas tran tr_div trig v(clk_div) val=vlo rise=10 targ v(clk_div) val=vhi rise=10
meas tran tf_div trig v(clk_div) val=vhi fall=10 targ v(clk_div) val=vlo fall=10
meas tran i_avg avg i(vsb) from=10n to=20n
if tpd_dcc le 0 | tpd_div le 0 | tr_dcc le 0 | tf_dcc le 0 | tr_div le 0 | tf_div le 0 | i_avg le 0
  echo "outbuf: a measure is missing"
  quit 1
end

let delay_dcc_ps = tpd_dcc * 1e12
let delay_div_ps = tpd_div * 1e12
let rise_dcc_ps = tr_dcc * 1e12
let fall_dcc_ps = tf_dcc * 1e12
let rise_div_ps = tr_div * 1e12
let fall_div_ps = tf_div * 1e12
let i_ua = i_avg * 1e6
echo "delay_dcc_ps = $&delay_dcc_ps"
echo "delay_div_ps = $&delay_div_ps"
echo "rise_dcc_ps = $&rise_dcc_ps"
echo "fall_dcc_ps = $&fall_dcc_ps"
echo "rise_div_ps = $&rise_div_ps"
echo "fall_div_ps = $&fall_div_ps"
echo "i_ua = $&i_ua"
.endc
.end
