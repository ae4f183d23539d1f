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

* presets band 5, dac 1300, gain 17, nsel 1
abridge_in [ref rst_n cmp lo hi lo hi hi lo hi lo lo lo hi lo hi lo lo hi lo lo lo hi lo hi]
+ [d_ref d_rst_n d_cmp d_b3 d_b2 d_b1 d_b0 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_n1 d_n0] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

alogic [d_ref d_rst_n d_cmp d_b3 d_b2 d_b1 d_b0 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+ d_g4 d_g3 d_g2 d_g1 d_g0 d_n1 d_n0]
+ [q_b3 q_b2 q_b1 q_b0 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+ q_g4 q_g3 q_g2 q_g1 q_g0 q_n1 q_n0 q_mute q_t1 q_t0 q_track q_dec] mixlock_logic
.model mixlock_logic d_cosim simulation="build/cosim/mixlock_cosim.so" delay=10p

abridge_out [q_b3 q_b2 q_b1 q_b0 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+ q_g4 q_g3 q_g2 q_g1 q_g0 q_n1 q_n0 q_mute q_t1 q_t0 q_track q_dec]
+ [b3 b2 b1 b0 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 g4 g3 g2 g1 g0 n1 n0 mute t1 t0 tracking decision]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 300n

let code = (v(d10)*1024 + v(d9)*512 + v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32
+ + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0)) / 1.8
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
  let i = i + 1
end

* track entry on the twelfth edge after reset release (25 ns)
let track_ns = -1
let unmute_ns = -1
let step_ns = -1
let capture_ns = -1
meas tran track_ns when v(tracking)=0.9 rise=1
meas tran unmute_ns when v(mute)=0.9 fall=1
meas tran step_ns when v(d0)=0.9 rise=1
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
meas tran trim_end find v(t1) at=290n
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
