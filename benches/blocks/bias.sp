bias: start-up from a supply ramp and the unit currents of vbn, vbp and vbt

* supply ramps from 0 V in 20 ns, then again in 1 us
.param tramp=20n
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vblock vdd vddb 0
xdut vbn vbp vbt vddb 0 bias

* unit mirrors with their drains at mid-rail
vmid mid 0 pwl(0 0 {tramp} {vdd/2})
vn mid dn 0
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vp dp mid 0
xup dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vt dt mid 0
xut dt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring base mirror, 32 units into the control node near 0.8 V
vctl ctl 0 pwl(0 0 {tramp} 0.8)
vr dr ctl 0
xur dr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate load of the other consumer mirrors
cln vbn 0 200f
clp vbp vdd 200f
clt vbt vdd 200f

* gear, because trap leaves the mirror currents ringing from step to step after the
* ramp ends and the settling figure reads the instantaneous current
.options method=gear

.control
set num_threads=1

* a 20 ns ramp first, its results kept in shell variables because the next tran
* opens a new plot
tran 5n 6u 0 5n
let in_b = -1
let ip_b = -1
let it_b = -1
meas tran in_b avg i(vn) from=5u to=6u
meas tran ip_b avg i(vp) from=5u to=6u
meas tran it_b avg i(vt) from=5u to=6u
if (in_b le 0 or ip_b le 0 or it_b le 0)
  echo "error: a measure failed or a unit carries no current after the fast ramp"
  quit 1
end
let off_n = abs(i(vn) - in_b) gt 0.02 * in_b
let off_p = abs(i(vp) - ip_b) gt 0.02 * ip_b
let off_t = abs(i(vt) - it_b) gt 0.02 * it_b
let off = (off_n + off_p + off_t) gt 0
let settle_fast = vecmax(time * off) * 1e6
set settle_fast = "$&settle_fast"
set in_b = "$&in_b"
set ip_b = "$&ip_b"
set it_b = "$&it_b"

* then a 1 us ramp
alterparam tramp = 1u
reset
tran 5n 6u 0 5n
let in_a = -1
let ip_a = -1
let it_a = -1
let ir_a = -1
let iblk_a = -1
meas tran in_a avg i(vn) from=5u to=6u
meas tran ip_a avg i(vp) from=5u to=6u
meas tran it_a avg i(vt) from=5u to=6u
meas tran ir_a avg i(vr) from=5u to=6u
meas tran iblk_a avg i(vblock) from=5u to=6u
if (in_a le 0 or ip_a le 0 or it_a le 0 or ir_a le 0 or iblk_a le 0)
  echo "error: a measure failed or a unit carries no current"
  quit 1
end

* settling: the last time any unit is more than 2 % from its final value
let off_n = abs(i(vn) - in_a) gt 0.02 * in_a
let off_p = abs(i(vp) - ip_a) gt 0.02 * ip_a
let off_t = abs(i(vt) - it_a) gt 0.02 * it_a
let off = (off_n + off_p + off_t) gt 0
let t_settle_us = vecmax(time * off) * 1e6
let t_settle_fast_us = $settle_fast

* both ramps must end in the same state
let ramp_diff_pct = max(abs($in_b - in_a) / in_a, max(abs($ip_b - ip_a) / ip_a, abs($it_b - it_a) / it_a)) * 100

let i_unit_n_ua = in_a * 1e6
let i_unit_p_ua = ip_a * 1e6
let i_unit_t_ua = it_a * 1e6
let i_ring_base_ua = ir_a * 1e6
let i_ua = iblk_a * 1e6
let i_unit_min_ua = min(i_unit_n_ua, min(i_unit_p_ua, i_unit_t_ua))
let i_unit_max_ua = max(i_unit_n_ua, max(i_unit_p_ua, i_unit_t_ua))
let start_ok = 0
if (i_unit_min_ua gt 5 and i_unit_max_ua lt 20 and t_settle_us lt 5 and t_settle_fast_us lt 5 and ramp_diff_pct lt 1)
  let start_ok = 1
end
echo "i_unit_n_ua = $&i_unit_n_ua"
echo "i_unit_p_ua = $&i_unit_p_ua"
echo "i_unit_t_ua = $&i_unit_t_ua"
echo "i_unit_min_ua = $&i_unit_min_ua"
echo "i_unit_max_ua = $&i_unit_max_ua"
echo "i_ring_base_ua = $&i_ring_base_ua"
echo "i_ua = $&i_ua"
echo "t_settle_us = $&t_settle_us"
echo "t_settle_fast_us = $&t_settle_fast_us"
echo "ramp_diff_pct = $&ramp_diff_pct"
echo "start_ok = $&start_ok"
.endc
.end
