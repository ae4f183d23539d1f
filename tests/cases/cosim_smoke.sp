* mixlock_cosim smoke test: preset writes, track entry and integral steps
.options method=trap

* one reference edge in reset, twelve at 2 ns, then 50 MHz from 40 ns
vfast ref refslow pulse(0 1.8 1n 50p 50p 0.95n 2n 13)
vslow refslow 0 pulse(0 1.8 40n 50p 50p 9.95n 20n)

* reset release between the first and second edge
vrst rst_n 0 pwl(0 0 2.45n 0 2.5n 1.8)

* cmp up for edges 13 to 17, then down, switching 1 ns after the edge; the
* first down decision reverses the sign, so the code falls by half steps
vcmp cmp 0 pwl(0 1.8 141n 1.8 141.05n 0)

vhi hi 0 1.8
vlo lo 0 0

* presets band 5, dac 1300 (coarse 40, track 20), gain 17, nsel 1
abridge_in [ref rst_n cmp lo hi lo hi hi lo hi lo lo lo hi lo hi lo lo hi lo lo lo hi lo hi]
+ [d_ref d_rst_n d_cmp d_b3 d_b2 d_b1 d_b0 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_n1 d_n0] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

alogic [d_ref d_rst_n d_cmp d_b3 d_b2 d_b1 d_b0 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_n1 d_n0]
+ [q_b3 q_b2 q_b1 q_b0 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_cb5 q_cb4 q_cb3 q_cb2 q_cb1 q_cb0
+ q_t63 q_t62 q_t61 q_t60 q_t59 q_t58 q_t57 q_t56 q_t55 q_t54 q_t53 q_t52 q_t51 q_t50 q_t49
+ q_t48 q_t47 q_t46 q_t45 q_t44 q_t43 q_t42 q_t41 q_t40 q_t39 q_t38 q_t37 q_t36 q_t35 q_t34
+ q_t33 q_t32 q_t31 q_t30 q_t29 q_t28 q_t27 q_t26 q_t25 q_t24 q_t23 q_t22 q_t21 q_t20 q_t19
+ q_t18 q_t17 q_t16 q_t15 q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3
+ q_t2 q_t1 q_t0 q_tb63 q_tb62 q_tb61 q_tb60 q_tb59 q_tb58 q_tb57 q_tb56 q_tb55 q_tb54
+ q_tb53 q_tb52 q_tb51 q_tb50 q_tb49 q_tb48 q_tb47 q_tb46 q_tb45 q_tb44 q_tb43 q_tb42 q_tb41
+ q_tb40 q_tb39 q_tb38 q_tb37 q_tb36 q_tb35 q_tb34 q_tb33 q_tb32 q_tb31 q_tb30 q_tb29 q_tb28
+ q_tb27 q_tb26 q_tb25 q_tb24 q_tb23 q_tb22 q_tb21 q_tb20 q_tb19 q_tb18 q_tb17 q_tb16 q_tb15
+ q_tb14 q_tb13 q_tb12 q_tb11 q_tb10 q_tb9 q_tb8 q_tb7 q_tb6 q_tb5 q_tb4 q_tb3 q_tb2 q_tb1
+ q_tb0 q_g4 q_g3 q_g2 q_g1 q_g0 q_n1 q_n0 q_mute q_t_m q_t_p q_tracking q_decision] mixlock_logic
.model mixlock_logic d_cosim simulation="build/cosim/mixlock_cosim.so" delay=10p

* the dac's lines, coarse and tracking, each with its complement
abridge_out
+ [q_b3 q_b2 q_b1 q_b0 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_cb5 q_cb4 q_cb3 q_cb2 q_cb1 q_cb0
+ q_t63 q_t62 q_t61 q_t60 q_t59 q_t58 q_t57 q_t56 q_t55 q_t54 q_t53 q_t52 q_t51 q_t50 q_t49
+ q_t48 q_t47 q_t46 q_t45 q_t44 q_t43 q_t42 q_t41 q_t40 q_t39 q_t38 q_t37 q_t36 q_t35 q_t34
+ q_t33 q_t32 q_t31 q_t30 q_t29 q_t28 q_t27 q_t26 q_t25 q_t24 q_t23 q_t22 q_t21 q_t20 q_t19
+ q_t18 q_t17 q_t16 q_t15 q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3
+ q_t2 q_t1 q_t0 q_tb63 q_tb62 q_tb61 q_tb60 q_tb59 q_tb58 q_tb57 q_tb56 q_tb55 q_tb54
+ q_tb53 q_tb52 q_tb51 q_tb50 q_tb49 q_tb48 q_tb47 q_tb46 q_tb45 q_tb44 q_tb43 q_tb42 q_tb41
+ q_tb40 q_tb39 q_tb38 q_tb37 q_tb36 q_tb35 q_tb34 q_tb33 q_tb32 q_tb31 q_tb30 q_tb29 q_tb28
+ q_tb27 q_tb26 q_tb25 q_tb24 q_tb23 q_tb22 q_tb21 q_tb20 q_tb19 q_tb18 q_tb17 q_tb16 q_tb15
+ q_tb14 q_tb13 q_tb12 q_tb11 q_tb10 q_tb9 q_tb8 q_tb7 q_tb6 q_tb5 q_tb4 q_tb3 q_tb2 q_tb1
+ q_tb0 q_g4 q_g3 q_g2 q_g1 q_g0 q_n1 q_n0 q_mute q_t_m q_t_p q_tracking q_decision]
+ [b3 b2 b1 b0 c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 t63 t62 t61 t60 t59 t58 t57 t56
+ t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34
+ t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12
+ t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tb63 tb62 tb61 tb60 tb59 tb58 tb57 tb56 tb55 tb54
+ tb53 tb52 tb51 tb50 tb49 tb48 tb47 tb46 tb45 tb44 tb43 tb42 tb41 tb40 tb39 tb38 tb37 tb36
+ tb35 tb34 tb33 tb32 tb31 tb30 tb29 tb28 tb27 tb26 tb25 tb24 tb23 tb22 tb21 tb20 tb19 tb18
+ tb17 tb16 tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 g4 g3 g2
+ g1 g0 n1 n0 mute t_m t_p tracking decision]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 300n

let coarse = (v(c0)*1 + v(c1)*2 + v(c2)*4 + v(c3)*8 + v(c4)*16 + v(c5)*32 ) / 1.8
let track = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) +
+ v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) +
+ v(t19) + v(t20) + v(t21) + v(t22) + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) +
+ v(t29) + v(t30) + v(t31) + v(t32) + v(t33) + v(t34) + v(t35) + v(t36) + v(t37) + v(t38) +
+ v(t39) + v(t40) + v(t41) + v(t42) + v(t43) + v(t44) + v(t45) + v(t46) + v(t47) + v(t48) +
+ v(t49) + v(t50) + v(t51) + v(t52) + v(t53) + v(t54) + v(t55) + v(t56) + v(t57) + v(t58) +
+ v(t59) + v(t60) + v(t61) + v(t62) + v(t63) ) / 1.8
let code = 32 * coarse + track
* every line's complement, as the sums of both halves
let coarse_pair = ((v(c0) + v(cb0))*1 + (v(c1) + v(cb1))*2 + (v(c2) + v(cb2))*4 +
+ (v(c3) + v(cb3))*8 + (v(c4) + v(cb4))*16 + (v(c5) + v(cb5))*32 ) / 1.8
let track_pair = (v(t0) + v(tb0) + v(t1) + v(tb1) + v(t2) + v(tb2) + v(t3) + v(tb3) +
+ v(t4) + v(tb4) + v(t5) + v(tb5) + v(t6) + v(tb6) + v(t7) + v(tb7) + v(t8) + v(tb8) +
+ v(t9) + v(tb9) + v(t10) + v(tb10) + v(t11) + v(tb11) + v(t12) + v(tb12) +
+ v(t13) + v(tb13) + v(t14) + v(tb14) + v(t15) + v(tb15) + v(t16) + v(tb16) +
+ v(t17) + v(tb17) + v(t18) + v(tb18) + v(t19) + v(tb19) + v(t20) + v(tb20) +
+ v(t21) + v(tb21) + v(t22) + v(tb22) + v(t23) + v(tb23) + v(t24) + v(tb24) +
+ v(t25) + v(tb25) + v(t26) + v(tb26) + v(t27) + v(tb27) + v(t28) + v(tb28) +
+ v(t29) + v(tb29) + v(t30) + v(tb30) + v(t31) + v(tb31) + v(t32) + v(tb32) +
+ v(t33) + v(tb33) + v(t34) + v(tb34) + v(t35) + v(tb35) + v(t36) + v(tb36) +
+ v(t37) + v(tb37) + v(t38) + v(tb38) + v(t39) + v(tb39) + v(t40) + v(tb40) +
+ v(t41) + v(tb41) + v(t42) + v(tb42) + v(t43) + v(tb43) + v(t44) + v(tb44) +
+ v(t45) + v(tb45) + v(t46) + v(tb46) + v(t47) + v(tb47) + v(t48) + v(tb48) +
+ v(t49) + v(tb49) + v(t50) + v(tb50) + v(t51) + v(tb51) + v(t52) + v(tb52) +
+ v(t53) + v(tb53) + v(t54) + v(tb54) + v(t55) + v(tb55) + v(t56) + v(tb56) +
+ v(t57) + v(tb57) + v(t58) + v(tb58) + v(t59) + v(tb59) + v(t60) + v(tb60) +
+ v(t61) + v(tb61) + v(t62) + v(tb62) + v(t63) + v(tb63) ) / 1.8
let band = (v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)) / 1.8
let gain = (v(g4)*16 + v(g3)*8 + v(g2)*4 + v(g1)*2 + v(g0)) / 1.8
let nsel = (v(n1)*2 + v(n0)) / 1.8

* code before and after each step, two steps ahead of the value after a decision
set failed = 0
let sample_ns = vector(8)
let expected = vector(8)
compose sample_ns values 24 50 65 85 145 165 225 265
compose expected values 1300 1300 1303 1304 1307 1303 1302 1301
let i = 0
repeat 8
  let at_ns = sample_ns[i]
  let want = expected[i]
  let at_s = at_ns * 1e-9
  let value = -1
  meas tran value find code at=$&at_s
  echo "code_at_ns_$&at_ns = $&value"
  if abs(value - want) > 0.01
    echo "error: code $&value at $&at_ns ns, expected $&want"
    set failed = 1
  end
  let pairs = -1
  let cells = -1
  meas tran pairs find coarse_pair at=$&at_s
  meas tran cells find track_pair at=$&at_s
  if abs(pairs - 63) > 0.01 | abs(cells - 64) > 0.01
    echo "error: a dac line and its complement agree at $&at_ns ns"
    set failed = 1
  end
  let i = i + 1
end

* track entry on the twelfth edge after reset release (25 ns)
let track_ns = -1
let unmute_ns = -1
let step_ns = -1
let capture_ns = -1
meas tran track_ns when v(tracking)=0.9 rise=1
meas tran unmute_ns when v(mute)=0.9 fall=1
meas tran step_ns when v(t20)=0.9 rise=1
meas tran capture_ns when v(decision)=0.9 rise=1
let track_ns = track_ns * 1e9
let unmute_ns = unmute_ns * 1e9
let step_ns = step_ns * 1e9
let capture_ns = capture_ns * 1e9
echo "track_ns = $&track_ns"
echo "unmute_ns = $&unmute_ns"
echo "first_capture_ns = $&capture_ns"
echo "first_step_ns = $&step_ns"
if abs(track_ns - 25.04) > 0.05 | abs(unmute_ns - 25.04) > 0.05
  echo "error: track state entered at $&track_ns ns"
  set failed = 1
end

* cmp is high from the start, so an early capture would show before 50 ns
if abs(capture_ns - 50.04) > 0.05
  echo "error: first decision captured at $&capture_ns ns"
  set failed = 1
end
if abs(step_ns - 60.04) > 0.05
  echo "error: first step at $&step_ns ns"
  set failed = 1
end

* presets on the other outputs
let band_end = -1
let gain_end = -1
let nsel_end = -1
let trim_end = -1
meas tran band_end find band at=290n
meas tran gain_end find gain at=290n
meas tran nsel_end find nsel at=290n
meas tran trim_end find v(t_m) at=290n
echo "band = $&band_end"
echo "gain = $&gain_end"
echo "nsel = $&nsel_end"
if abs(band_end - 5) > 0.01 | abs(gain_end - 17) > 0.01 | abs(nsel_end - 1) > 0.01 | trim_end > 0.1
  echo "error: preset outputs"
  set failed = 1
end

if $failed = 0
  echo "cosim_smoke PASS"
  quit 0
end
echo "cosim_smoke FAIL"
quit 1
.endc
.end
