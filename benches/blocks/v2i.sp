v2i: transconductance over the gain code, range and offset

vdd vdd 0 {vdd}
vblock vdd vddb 0

xbias vbn vbp vbt vdd 0 bias

* muted mixer and amplifier set the input common mode
vref refo 0 0
vrefb refo_b 0 {vdd}
vdiv div 0 0
vdivb div_b 0 {vdd}
vmute mute 0 {vdd}
xmixer refo refo_b div div_b mute 0 0 vbn mixp mixn vdd 0 mixer
xamp mixp mixn ampp ampn vbn vbp vdd 0 amp

* differential input in series with the amplifier outputs
vd vd 0 0
esp inp ampp vd 0 0.5
esn inn ampn vd 0 -0.5

vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
xdut inp inn g0 g1 g2 g3 g4 iout vbn vbp vddb 0 v2i

* real ring control input, band 3 (near 1.2 GHz)
viout iout ctl 0
xring ctl vdd vdd 0 0 p1 p2 p3 vbt vdd 0 ring

.options method=trap

.control
set num_threads=1
let gm = vector(32)
let off = vector(32)
let state = vector(4)
let code = 0
let rest = 0
let bit = 0
let b = 0
let lv = 0
let v16 = 0
let stepmin = 1
let offmax = 0
let monotonic = 1
let step = 0
op
let state[0] = v(vdd)
let state[1] = v(ctl)
* gm at every code
repeat 32
  let rest = code
  let bit = 0
  repeat 5
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let lv = b * state[0]
    alter vg$&bit dc = $&lv
    let bit = bit + 1
  end
  dc vd -0.01 0.01 0.01
  let gm[code] = (i(viout)[2] - i(viout)[0]) / 0.02
  let off[code] = i(viout)[1]
  let code = code + 1
end

* range and offset at code 16
let v16 = state[0]
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = $&v16

* the sweep stays inside the rails, so where gm never halves the end current is a lower bound
dc vd -1.4 1.4 0.005
let iv = i(viout)
let vin = v(vd)
let gmv = deriv(iv)
let gmn = gmv / gmv[280]
let low = gmn lt 0.5
let ipos_end = iv[560]
let ineg_end = iv[0]
let ipos = vecmin((vin gt 0) * (low * iv + (1 - low) * ipos_end) + (vin le 0) * ipos_end)
let ineg = vecmax((vin lt 0) * (low * iv + (1 - low) * ineg_end) + (vin ge 0) * ineg_end)
let offset = iv[280]
let isup = i(vblock)[280]

let code = 1
repeat 31
  if (gm[code] <= gm[code - 1])
    let monotonic = 0
  end
  if (gm[code] / gm[code - 1] - 1 > step)
    let step = gm[code] / gm[code - 1] - 1
  end
  if (gm[code] / gm[code - 1] - 1 < stepmin)
    let stepmin = gm[code] / gm[code - 1] - 1
  end
  let code = code + 1
end
let gm_min_uav = gm[0] * 1e6
let gm_max_uav = gm[31] * 1e6
let gm_16_uav = gm[16] * 1e6
let mean_step_pct = 100 * ((gm[31] / gm[0])^(1 / 31) - 1)
let range_ua = -ineg * 1e6
if (ipos < -ineg)
  let range_ua = ipos * 1e6
end
let offset_ua = offset * 1e6
let i_ua = isup * 1e6
let ctl_v = state[1]
let step_pct = step * 100
let step_min_pct = stepmin * 100
let code = 0
repeat 32
  let gmc = gm[code] * 1e6
  let offc = off[code] * 1e6
  if (abs(offc) > offmax)
    let offmax = abs(offc)
  end
  echo "gm_c$&code = $&gmc"
  echo "off_c$&code = $&offc"
  let code = code + 1
end
let off_max_ua = offmax
echo "gm_min_uav = $&gm_min_uav"
echo "gm_max_uav = $&gm_max_uav"
echo "gm_16_uav = $&gm_16_uav"
echo "mean_step_pct = $&mean_step_pct"
echo "monotonic = $&monotonic"
echo "step_pct = $&step_pct"
echo "step_min_pct = $&step_min_pct"
echo "off_max_ua = $&off_max_ua"
echo "range_ua = $&range_ua"
echo "offset_ua = $&offset_ua"
echo "ctl_v = $&ctl_v"
echo "i_ua = $&i_ua"
.endc
.end
