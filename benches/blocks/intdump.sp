intdump: gain, ripple rejection and output common mode

.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
* separate supplies so that i_ua holds the intdump alone
vddc vddc 0 {vdd}

* bias on its own supply too
vddb vddb 0 {vdd}
xbias vbn vbp vbt vddb vss bias

* reference clock, rising at 5 ns + k x 20 ns
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vclkb clk_b 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)

* differential input at the mixer output common mode and swing
* each stimulus holds for four periods and the middle two windows (one per half) are read:
* zero 25-105 ns, +0.1 V 105-185, -0.1 V 185-265, +0.3 V 265-345,
* 100 MHz square of +-0.3 V 345-425
.param vcm=0.84 vsmall=0.1 vbig=0.3
.csparam vsmall={vsmall}
vdc dc 0 pwl(0 0 105n 0 105.05n {vsmall} 185n {vsmall} 185.05n {-vsmall} 265n {-vsmall}
+ 265.05n {vbig} 345n {vbig} 345.05n 0)
vgate gate 0 pwl(0 0 345n 0 345.05n 1)
* square edges fall mid-way between window edges, the worst phase for a window length error
vsq sq 0 pulse(-1 1 2.5n 50p 50p 4.95n 10n)
binp inp 0 v = {vcm} + 0.5*(v(dc) + {vbig}*v(sq)*v(gate))
binn inn 0 v = {vcm} - 0.5*(v(dc) + {vbig}*v(sq)*v(gate))

xdut inp inn clk clk_b vbn outp outn vdd vss intdump
* the real load, on its own supply
xcmp outp outn clk cmp vddc vss comparator
cload cmp 0 10f

.control
set num_threads=1
tran 10p 430n
let outdiff = v(outp) - v(outn)

* each window is read 5 ns after the edge that closes it
let tread = vector(10)
let tread[0] = 70n
let tread[1] = 90n
let tread[2] = 150n
let tread[3] = 170n
let tread[4] = 230n
let tread[5] = 250n
let tread[6] = 310n
let tread[7] = 330n
let tread[8] = 390n
let tread[9] = 410n
let vd = vector(10)
let vc = vector(10)
let idx = 0
repeat 10
  let tr = tread[idx]
  let dval = -99
  let cval = -99
  meas tran dval find v(outdiff) at=$&tr
  meas tran cval find v(outp) at=$&tr
  if ( dval < -90 | cval < -90 )
    echo "error: missing readout at $&tr"
    quit 1
  end
  let vd[idx] = dval
  let vc[idx] = cval - 0.5*dval
  let idx = idx + 1
end
meas tran iavg avg i(vdd) from=25n to=425n

* one figure per half, the worse of the two kept
let gain_a = (vd[2] - vd[4])/(2*vsmall*20)
let gain_b = (vd[3] - vd[5])/(2*vsmall*20)
let gain_v_per_vns = gain_a
if ( gain_b < gain_v_per_vns )
  let gain_v_per_vns = gain_b
end
let rej_a = 20*log10(abs(vd[6] - vd[0])/abs(vd[8] - vd[0]))
let rej_b = 20*log10(abs(vd[7] - vd[1])/abs(vd[9] - vd[1]))
let ripple_reject_db = rej_a
if ( rej_b < ripple_reject_db )
  let ripple_reject_db = rej_b
end
let offset_mv = 1e3*(vd[0] + vd[1])/2
let cm_v = (vc[0] + vc[1])/2
let i_ua = -iavg*1e6
echo "gain_v_per_vns = $&gain_v_per_vns"
echo "ripple_reject_db = $&ripple_reject_db"
echo "offset_mv = $&offset_mv"
echo "cm_v = $&cm_v"
echo "i_ua = $&i_ua"
print vd vc
quit 0
.endc

.end
