bias: start-up from a supply ramp, the unit currents of vbn, vbp and vbt, and restarts after a dip and a power cycle

* supply ramps from 0 V in 20 ns, then again in 1 us
* The dip and the power cycle sit far past the end of the ramp runs until the restart run
* moves them into its window.
.param tramp=20n tdip=1 tcycle=2 tedge=20n vdip=1.0
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + tedge} {vdip}
+ {tdip + tedge + 2u} {vdip} {tdip + 2 * tedge + 2u} {vdd} {tcycle} {vdd} {tcycle + tedge} 0
+ {tcycle + tedge + 10u} 0 {tcycle + 2 * tedge + 10u} {vdd})
vblock vdd vddb 0
xdut vbn vbp vbt vddb 0 bias

* unit mirrors with their drains at mid-rail
emid mid 0 vdd 0 0.5
vn mid dn 0
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vp dp mid 0
xup dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vt dt mid 0
xut dt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring control node near 0.8 V, falling with the supply
ectl ctl 0 vdd 0 {0.8 / vdd}

* ring base mirror, 52 units as in the ring
vr dr ctl 0
xur dr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=52 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dac at mid-code (1024, coarse 31 and track 32), its coarse units and reference on vbt
vd dd ctl 0
vdlo dlo 0 0
vdhi dhi 0 {vdd}
xdac dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dhi dd dump vbf vbt vdd 0 dac
xtrack0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dd
+ dump vbf vdd dactrack
xtrack1 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dd
+ dump vbf vdd dactrack

* gate load of the other consumer mirrors
cln vbn 0 200f
clp vbp vdd 200f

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
meas tran in_a avg i(vn) from=5u to=6u
meas tran ip_a avg i(vp) from=5u to=6u
meas tran it_a avg i(vt) from=5u to=6u
meas tran ir_a avg i(vr) from=5u to=6u
if (in_a le 0 or ip_a le 0 or it_a le 0 or ir_a le 0)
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
let i_unit_min_ua = min(i_unit_n_ua, min(i_unit_p_ua, i_unit_t_ua))
let i_unit_max_ua = max(i_unit_n_ua, max(i_unit_p_ua, i_unit_t_ua))
let start_ok = 0
if (i_unit_min_ua gt 5 and i_unit_max_ua lt 20 and t_settle_us lt 5 and t_settle_fast_us lt 5 and ramp_diff_pct lt 1)
  let start_ok = 1
end
set i_unit_n_ua = "$&i_unit_n_ua"
set i_unit_p_ua = "$&i_unit_p_ua"
set i_unit_t_ua = "$&i_unit_t_ua"
set i_unit_min_ua = "$&i_unit_min_ua"
set i_unit_max_ua = "$&i_unit_max_ua"
set i_ring_base_ua = "$&i_ring_base_ua"
set t_settle_us = "$&t_settle_us"
set t_settle_fast_us = "$&t_settle_fast_us"
set ramp_diff_pct = "$&ramp_diff_pct"
set start_ok = "$&start_ok"

* restart: a 20 ns start, a dip to 1.0 V for 2 us at 8 us, and the supply at 0 V for
* 10 us from 22 us
* Band search starts 66 reference cycles (1.32 us) after the supply is back at the
* earliest, taking rst_n as released when the supply returns. Band search and the DAC
* preset then take 11.54 us.
alterparam tramp = 20n
alterparam tdip = 8u
alterparam tcycle = 22u
reset
tran 5n 44u 0 5n
let ictl = i(vr) + i(vd)
let i_dip = -1
let i_cycle = -1
let i_block = -1
let i_before = -1
meas tran i_dip find ictl at=11.36u
meas tran i_cycle find ictl at=33.36u
meas tran i_block avg i(vblock) from=7.5u to=8u
meas tran i_before avg ictl from=7.5u to=8u
if (i_dip le 0 or i_cycle le 0 or i_block le 0 or i_before le 0)
  echo "error: a restart measure failed or the ring carries no current"
  quit 1
end
set i_dip = "$&i_dip"
set i_cycle = "$&i_cycle"
set i_before = "$&i_before"
let i_ua = i_block * 1e6
set i_ua = "$&i_ua"
set plot_restart = "$curplot"

* The final value comes from the operating point, because the bypass switch's turn-off
* leaves the line a 7 us tail that a late sample would still carry. It must agree with the
* level before the dip, so that an operating point in another state fails.
op
let i_final = i(vr) + i(vd)
if length(i_final) ne 1
  echo "error: the operating point failed"
  quit 1
end
if (abs(i_final - $i_before) gt 0.01 * $i_before)
  echo "error: the operating point is more than 1 % from the level before the dip"
  quit 1
end
set i_final = "$&i_final"
setplot $plot_restart
let err = abs(ictl - $i_final)
let dip_worst = -1
let cycle_worst = -1
meas tran dip_worst max err from=11.36u to=21.58u
meas tran cycle_worst max err from=33.36u to=43.58u
if (dip_worst lt 0 or cycle_worst lt 0)
  echo "error: a restart window measure failed"
  quit 1
end

* the ring bench's largest gain over the three corners and their temperature extremes
let kf_mhz_per_ua = 1.21
let restart_dip_ua = ($i_dip - $i_final) * 1e6
let restart_cycle_ua = ($i_cycle - $i_final) * 1e6
let restart_dip_mhz = abs(restart_dip_ua) * kf_mhz_per_ua
let restart_cycle_mhz = abs(restart_cycle_ua) * kf_mhz_per_ua
let restart_dip_worst_mhz = dip_worst * 1e6 * kf_mhz_per_ua
let restart_cycle_worst_mhz = cycle_worst * 1e6 * kf_mhz_per_ua
let i_ring_ua = $i_final * 1e6

echo "i_unit_n_ua = $i_unit_n_ua"
echo "i_unit_p_ua = $i_unit_p_ua"
echo "i_unit_t_ua = $i_unit_t_ua"
echo "i_unit_min_ua = $i_unit_min_ua"
echo "i_unit_max_ua = $i_unit_max_ua"
echo "i_ring_base_ua = $i_ring_base_ua"
echo "i_ua = $i_ua"
echo "t_settle_us = $t_settle_us"
echo "t_settle_fast_us = $t_settle_fast_us"
echo "ramp_diff_pct = $ramp_diff_pct"
echo "start_ok = $start_ok"
echo "i_ring_ua = $&i_ring_ua"
echo "restart_dip_ua = $&restart_dip_ua"
echo "restart_cycle_ua = $&restart_cycle_ua"
echo "restart_dip_mhz = $&restart_dip_mhz"
echo "restart_cycle_mhz = $&restart_cycle_mhz"
echo "restart_dip_worst_mhz = $&restart_dip_worst_mhz"
echo "restart_cycle_worst_mhz = $&restart_cycle_worst_mhz"
.endc
.end
