ring: frequency over band and integral code with its real loads
.param bandcode=0 dachigh=0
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

* integral code 0 or 2047, coarse 63 with cells 0 to 30 on; every line is driven with its complement
vdon don 0 {vdd * dachigh}
vdoff doff 0 {vdd * (1 - dachigh)}
vdlo dlo 0 0
vdhi dhi 0 {vdd}
xdac don don don don don don doff doff doff doff doff doff idac dump vbf vbt vdd 0 dac
xtrack0 don don don don don don don don don don don don don don don don don don don don don
+ don don don don don don don don don don dlo doff doff doff doff doff doff doff doff doff
+ doff doff doff doff doff doff doff doff doff doff doff doff doff doff doff doff doff doff
+ doff doff doff doff dhi idac dump vbf vdd dactrack
xtrack1 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi idac
+ dump vbf vdd dactrack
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

.options method=trap
.control
set num_threads=1
let vh = vsup / 2

setplot const
let flo = vector(16) * 0
let fhi = vector(16) * 0
let ilo = vector(16) * 0
let ihi = vector(16) * 0
let ctlv = vector(16) * 0
let iring = vector(16) * 0

* Each run is sized from the period of the one before it (50 steps a cycle, 13 cycles
* after 2 ns of start-up). A slower next band gets 30 % of spare length.
* Loop state is kept in shell variables because every tran opens a new plot.
set period = 0.833e-9
set tmax = 10e-12
set band = 0
repeat 16
  alterparam bandcode = $band
  set code = 0
  repeat 2
    alterparam dachigh = $code
    reset
    let tstop = 2e-9 + 13 * 1.3 * $period
    tran $tmax $&tstop 0 $tmax
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk_div)=vh rise=3
    meas tran t2 when v(clk_div)=vh rise=13
    if t2 le t1
      echo "ring: band $band code $code has no frequency"
      quit 1
    end
    let fghz = 10 / (t2 - t1) / 1e9
    meas tran idac avg i(vdm) from=t1 to=t2
    meas tran vctl avg v(ctl) from=t1 to=t2
    meas tran isr avg i(vsr) from=t1 to=t2
    if $code eq 0
      let const.flo[$band] = fghz
      let const.ilo[$band] = idac
      let next = (t2 - t1) / 10
      set period = "$&next"
      let next = (t2 - t1) / 500
      set tmax = "$&next"
    else
      let const.fhi[$band] = fghz
      let const.ihi[$band] = idac
    end
    let const.ctlv[$band] = const.ctlv[$band] + vctl / 2
    let const.iring[$band] = const.iring[$band] + isr / 2
    set code = 1
  end
  let next = $band + 1
  set band = "$&next"
end

setplot const
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lo = flo[$k]
  let hi = fhi[$k]
  echo "f_b{$k}_lo_ghz = $&lo"
  echo "f_b{$k}_hi_ghz = $&hi"
end

* overlap and step of neighbouring bands, each against the narrower span
let overlap_pct = 1e3
let band_step_pct = 0
let k = 0
while k lt 15
  let span = min(fhi[k] - flo[k], fhi[k + 1] - flo[k + 1])
  let share = (fhi[k + 1] - flo[k]) / span * 100
  if share lt overlap_pct
    let overlap_pct = share
  end
  let share = max(flo[k] - flo[k + 1], fhi[k] - fhi[k + 1]) / span * 100
  if share gt band_step_pct
    let band_step_pct = share
  end
  let k = k + 1
end

* gain at the band whose mid-code frequency is nearest 1.2 GHz
let best = 0
let k = 1
while k lt 16
  if abs((flo[k] + fhi[k]) / 2 - 1.2) lt abs((flo[best] + fhi[best]) / 2 - 1.2)
    let best = k
  end
  let k = k + 1
end
let kf_mhz_per_ua = (fhi[best] - flo[best]) * 1e3 / ((ihi[best] - ilo[best]) * 1e6)
let kf_band = best
let kf_f_ghz = (flo[best] + fhi[best]) / 2
let dac_fs_ua = (ihi[best] - ilo[best]) * 1e6
let ctl_v = ctlv[best]
let ring_i_ma = iring[best] * 1e3
let f_low_ghz = flo[15]
let f_high_ghz = fhi[0]

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "band_step_pct = $&band_step_pct"
echo "kf_mhz_per_ua = $&kf_mhz_per_ua"
echo "kf_band = $&kf_band"
echo "kf_f_ghz = $&kf_f_ghz"
echo "dac_fs_ua = $&dac_fs_ua"
echo "ctl_v = $&ctl_v"
echo "ring_i_ma = $&ring_i_ma"
.endc
.end
