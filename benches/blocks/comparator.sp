comparator: decision time and sign for a 1 mV input

.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* 50 MHz clock, 100 ps edges
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* input near the common mode of a closed intdump half
* sign alternates every period, changing while clk is low
.param vcm={vdd-0.45}
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm-1m} 35n {vcm-1m} 35.1n {vcm+1m} 55n {vcm+1m} 55.1n {vcm-1m}
+ 75n {vcm-1m} 75.1n {vcm+1m} 95n {vcm+1m} 95.1n {vcm-1m})

xdut inp inn clk cmp vdd vss comparator

* logic bridge input
cload cmp 0 10f

.control
set num_threads=1
* a failed measure keeps its old value, so each starts from a marker
let tup1 = -1
let tdn1 = -1
let tup2 = -1
let tdn2 = -1
tran 5p 125n

* decisions at 45, 85 (+1 mV) and 65, 105 (-1 mV) ns
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
meas tran tup1 when v(cmp)=vhi rise=1 from=44.5n to=64.5n
meas tran tdn1 when v(cmp)=vlo fall=1 from=64.5n to=84.5n
meas tran tup2 when v(cmp)=vhi rise=1 from=84.5n to=104.5n
meas tran tdn2 when v(cmp)=vlo fall=1 from=104.5n to=124.5n
meas tran c_up find v(cmp) at=64n
meas tran c_dn find v(cmp) at=84n
meas tran iavg avg i(vdd) from=25n to=125n
if ( tup1 < 0 | tdn1 < 0 | tup2 < 0 | tdn2 < 0 )
  echo "error: a decision edge is missing"
  quit 1
end

* clk crosses 50 % 50 ps after each period start
let tw = tup1 - 45.05n
if ( tdn1 - 65.05n > tw )
  let tw = tdn1 - 65.05n
end
if ( tup2 - 85.05n > tw )
  let tw = tup2 - 85.05n
end
if ( tdn2 - 105.05n > tw )
  let tw = tdn2 - 105.05n
end
let t_decide_ns = tw*1e9
let sign_ok = 0
if ( c_up > vhi & c_dn < vlo )
  let sign_ok = 1
end
let i_ua = -iavg*1e6
echo "t_decide_ns = $&t_decide_ns"
echo "sign_ok = $&sign_ok"
echo "i_ua = $&i_ua"
quit 0
.endc

.end
