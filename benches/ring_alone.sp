ring alone: the drawn ring's highest and lowest band on a resistor-referenced control current
.param allbands=0 fullscale=1
vdd vdd 0 {vdd}
.csparam vsup = {vdd}

* vbt reference
* The reference current is (vdd - vgs) / r, so it follows the corner's resistor, device and
* supply spread. It is matched to the bias at the slow corner, where the ring's top is closest
* to its limit, and runs up to 2.4 % below the bias's current elsewhere.
* 48 um for vbt at slow equal to the bias's
xrr vdd nr 0 sky130_fd_pr__res_high_po_0p35 l=48
* w=3 sets the vgs share of the supply that brings tt and fast within 4 mv of the bias's vbt
xnr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:1 with the reference diode
xnm mr nr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmr vbt mr 0
* two unit pmos diodes, the bias's vbt diode
xvd vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the bias's 7.2 pf reservoir, which holds vbt to vdd at the ring frequency
xvc vdd vbt sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* integral dac at code 2047 or 0
* 64 coarse units of the dac (128 devices), 2048 lsb: code 2047 (coarse 63 and 31 tracking
* cells, whose reference is one coarse unit) plus one lsb, less the v2i's sink at its midpoint.
* At the same vbt it gives 0.13 to 0.35 % more than the dac at 2047 with the v2i at its
* midpoint, with ctl at 0.8 to 0.9 v at tt, slow and fast. The dac's own unit, so its share
* follows the corner.
xfs sf vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2.2 m=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the dac's output switch for each device, so the drain sits where the dac's does
xfw fd code_b sf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmf fd ctl 0
* the logic drives the complement line itself, the dac holds no inverter
vcode code_b 0 {vdd * (1 - fullscale)}

* band code
* minimum inverters, a logic output no stronger than the ring's own band buffers
vsel sel 0 {vdd * (1 - allbands)}
xbp0 band0 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0 band0 sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 band1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 band1 sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 band2 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 band2 sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 band3 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3 band3 sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd 0 ring

* output buffer tap on p1 with its two drivers
* The buffer's own sizes, junction areas and wire estimates. The drivers carry their wire
* estimates alone, because the corrector and divider behind them reach p1 only through the tap.
xtp tap p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn tap p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdp clk_dcc tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdn clk_dcc tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp clk_div tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvn clk_div tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwt tap 0 2f
cwc clk_dcc 0 5f
cwd clk_div 0 5f

* dummy taps on p2 and p3
* the buffer's dummies, each with its inverter as wide as both drivers
xp2 d2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 d2 p2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl2 e2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 d3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 d3 p3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3 e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl3 e3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start from p1 held low, since the operating point is a balanced ring
.ic v(p1)=0

.options method=trap
.control
set num_threads=1
let vh = vsup / 2

* band 0 at full scale
* 10 ps steps, 50 a cycle at 2 GHz; 13 rises fit in 16 ns down to 0.9 GHz
tran 10p 16n 0 10p
let t1 = -1
let t2 = -1
let ctl_avg = -1
let vbt_avg = -1
let ref_avg = -1
let dac_avg = -1
meas tran t1 when v(clk_div)=vh rise=3
meas tran t2 when v(clk_div)=vh rise=13
if (t1 le 0 or t2 le t1)
  echo "error: band 0 at full scale has no frequency"
  quit 1
end
meas tran ctl_avg avg v(ctl) from=t1 to=t2
meas tran vbt_avg avg v(vbt) from=t1 to=t2
meas tran ref_avg avg i(vmr) from=t1 to=t2
meas tran dac_avg avg i(vmf) from=t1 to=t2
if (ctl_avg le 0 or vbt_avg le 0 or ref_avg le 0 or dac_avg le 0)
  echo "error: a measure of band 0 at full scale failed"
  quit 1
end
let f_high_ghz = 10 / (t2 - t1) / 1e9
let ref_ua = ref_avg * 1e6
let dac_fs_ua = dac_avg * 1e6
set f_high_ghz = "$&f_high_ghz"
set ctl_v = "$&ctl_avg"
set vbt_v = "$&vbt_avg"
set ref_ua = "$&ref_ua"
set dac_fs_ua = "$&dac_fs_ua"

* band 15 at code 0
* 30 ps steps, 50 a cycle at 0.67 GHz; 13 rises fit in 40 ns down to 0.34 GHz
alterparam allbands = 1
alterparam fullscale = 0
reset
tran 30p 40n 0 30p
let t1 = -1
let t2 = -1
meas tran t1 when v(clk_div)=vh rise=3
meas tran t2 when v(clk_div)=vh rise=13
if (t1 le 0 or t2 le t1)
  echo "error: band 15 at code 0 has no frequency"
  quit 1
end
let f_low_ghz = 10 / (t2 - t1) / 1e9

echo "f_high_ghz = $f_high_ghz"
echo "f_low_ghz = $&f_low_ghz"
echo "ctl_v = $ctl_v"
echo "vbt_v = $vbt_v"
echo "ref_ua = $ref_ua"
echo "dac_fs_ua = $dac_fs_ua"
.endc
.end
