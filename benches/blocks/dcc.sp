dcc: duty cycle at the spine input for input duty din at fclk

.param tper={1/fclk}
.param tedge=60p
.param tstop={650n + 24*tper}
.csparam tper={tper}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vblock vdd vdd_dcc 0
xbias vbn vbp vbt vdd 0 bias

* ring phases
* each source drives its outbuf input through the ring's output resistance, 1/3 period apart
vp1 src1 0 pulse(0 {vdd} 0 {tedge} {tedge} {din*tper - tedge} {tper})
vp2 src2 0 pulse(0 {vdd} {tper/3} {tedge} {tedge} {din*tper - tedge} {tper})
vp3 src3 0 pulse(0 {vdd} {2*tper/3} {tedge} {tedge} {din*tper - tedge} {tper})
rp1 src1 p1 200
rp2 src2 p2 200
rp3 src3 p3 200

xoutbuf p1 p2 p3 clk_in clk_div vdd 0 outbuf
* first div2 clock input
cdiv clk_div 0 10f

xdut clk_in out vbn vbp vdd_dcc 0 dcc
cspine out 0 500f

* integrator starts near its typical final value, sense at mid-supply
.ic v(xdut.vc)=0.8 v(xdut.vs)={vdd/2}

.options method=trap
.tran 5p {tstop} 0 {tper/50}

.control
set num_threads=1
run

* window of the last 20 whole cycles
let twin = tstop - 22*tper
let failed = 0
let tr0 = -1
meas tran tr0 when v(out)=vhalf rise=1 td=twin
if tr0 < 0
  let failed = 1
end

* duty at the spine input
let high = 0
let k = 1
while k <= 20
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=vhalf rise=$&k td=twin
  meas tran tb when v(out)=vhalf fall=1 td=ta
  if ta < 0 or tb < 0
    let failed = 1
  end
  let high = high + tb - ta
  let k = k + 1
end
let tr20 = -1
meas tran tr20 when v(out)=vhalf rise=21 td=twin
if tr20 < 0
  let failed = 1
end

* duty at the dcc input, for reference
let high_in = 0
let k = 1
while k <= 20
  let ta = -1
  let tb = -1
  meas tran ta when v(clk_in)=vhalf rise=$&k td=twin
  meas tran tb when v(clk_in)=vhalf fall=1 td=ta
  if ta < 0 or tb < 0
    let failed = 1
  end
  let high_in = high_in + tb - ta
  let k = k + 1
end

* supply current of the dcc alone
let idcc = -1
meas tran idcc avg i(vblock) from=tr0 to=tr20
if idcc < 0
  let failed = 1
end

* settling of the integrator output to 5 mV of its final value
let vfinal = -1
meas tran vfinal avg v(xdut.vc) from=tr0 to=tr20
if vfinal < 0
  let failed = 1
end
let verr = abs(v(xdut.vc) - vfinal)
let tsettle = 0
if vecmax(verr) > 5m
  let tsettle = -1
  meas tran tsettle when verr=5m cross=last
  if tsettle < 0
    let failed = 1
  end
end
if tsettle > twin
  echo "error: integrator still moving inside the measurement window"
  let failed = 1
end

if failed > 0
  echo "error: a measure failed"
  quit 1
end

let period = (tr20 - tr0) / 20
let duty_pct = 100 * high / 20 / period
let duty_in_pct = 100 * high_in / 20 / period
let i_ua = idcc * 1e6
let settle_ns = tsettle * 1e9
let vc_v = vfinal
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "i_ua = $&i_ua"
echo "settle_ns = $&settle_ns"
echo "vc_v = $&vc_v"
.endc
.end
