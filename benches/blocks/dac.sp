dac transfer over every code
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

* output held at the ring control voltage
vout iout 0 0.8

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iout vbp vdd 0 dac

.options method=trap
.control
set num_threads=1
op
let value = v(vdd)
set high = $&value
let value = i(vout)
set izero = $&value

* full scale
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vd$k dc = $high
end
op
let value = i(vout)
set ifull = $&value
let value = ($ifull - $izero) / 1023
set lsb = $&value
set step_min = 1
set dnl_max = 0
set iprev = $izero

* every code
* Plots change with each op, so results are carried in shell variables.
let value = 1
set code = $&value
repeat 1023
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = $high * (floor($code / 2^$k) % 2)
    alter vd$k dc = $&level
  end
  op
  let step = (i(vout) - $iprev) / $lsb
  let dnl = abs(step - 1)
  if dnl > $dnl_max
    set dnl_max = $&dnl
  end
  if step < $step_min
    set step_min = $&step
  end
  let value = i(vout)
  set iprev = $&value
  let value = $code + 1
  set code = $&value
end

let lsb_na = $lsb * 1e9
let fs_ua = ($ifull - $izero) * 1e6
let zero_na = $izero * 1e9
let monotonic = $step_min > 0
let dnl_lsb_max = $dnl_max
let step_min_lsb = $step_min
echo "lsb_na = $&lsb_na"
echo "fs_ua = $&fs_ua"
echo "zero_na = $&zero_na"
echo "monotonic = $&monotonic"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
