dac transfer over every code
vdd vdd 0 {vdd}
xbias vbn vbp vbt vdd 0 bias

* output held at the ring control voltage
vout iout 0 0.8

* code ramp decoded into cmos levels
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd8 d8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
bd9 d9 0 v = {vdd} * (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024))
bd10 d10 0 v = {vdd} * (floor((v(code) + 0.5) / 1024) - 2 * floor((v(code) + 0.5) / 2048))

xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 iout vbt vdd 0 dac

.options method=trap
.control
set num_threads=1
dc vcode 0 2047 1
let iout = i(vout)
if length(iout) ne 2048
  echo "dac sweep incomplete"
  quit 1
end

let lsb = (iout[2047] - iout[0]) / 2047
let step = (iout[1,2047] - iout[0,2046]) / lsb
let dnl = abs(step - 1)

let lsb_na = lsb * 1e9
let fs_ua = (iout[2047] - iout[0]) * 1e6
let zero_na = iout[0] * 1e9
let monotonic = vecmin(step) gt 0
let dnl_lsb_max = vecmax(dnl)
let step_min_lsb = vecmin(step)
echo "lsb_na = $&lsb_na"
echo "fs_ua = $&fs_ua"
echo "zero_na = $&zero_na"
echo "monotonic = $&monotonic"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
