amp: gain, poles and output common mode

vdd vdd 0 {vdd}
vblock vdd vddb 0

xbias vbn vbp vbt vdd 0 bias

* a muted mixer sets the input common mode and source impedance
vref refo 0 0
vrefb refo_b 0 {vdd}
vdiv div 0 0
vdivb div_b 0 {vdd}
vmute mute 0 {vdd}
xmixer refo refo_b div div_b mute 0 0 vbn mixp mixn vdd 0 mixer

* differential test signal in series with the mixer outputs
vsp mixp inp dc 0 ac 0.5
vsn mixn inn dc 0 ac -0.5

xdut inp inn outp outn vbn vbp vddb 0 amp

* real load: v2i at code 15 into a stand-in ring control diode
xv2i outp outn vdd vdd vdd vdd 0 iout vbn vbp vdd 0 v2i
ictl vdd iout 500u
xctl iout iout 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.options method=trap

.control
set num_threads=1
op
let vmid_v = (v(outp) + v(outn)) / 2
let i_ua = i(vblock) * 1e6
let off_mv = (v(outp) - v(outn)) * 1e3
echo "vmid_v = $&vmid_v"
echo "off_mv = $&off_mv"
echo "i_ua = $&i_ua"
ac dec 50 100k 1g
let vin = v(inp) - v(inn)
let hamp = (v(xdut.op) - v(xdut.on)) / vin
let hrc = (v(outp) - v(outn)) / (v(xdut.op) - v(xdut.on))
let gmag = abs(hamp)
let rmag = abs(hrc)
let g0 = gmag[0]
let r0 = rmag[0]
let pole = -1
let rpole = -1
let gnorm = gmag / g0
let rnorm = rmag / r0
meas ac pole when gnorm=0.7071 fall=1
meas ac rpole when rnorm=0.7071 fall=1
let peak_db = 20 * log10(vecmax(gnorm))

* input twin-t null, searched above 30 mhz, and the whole path's loss at 100 mhz
let hpath = (v(outp) - v(outn)) / vin
let pnorm = abs(hpath) / abs(hpath[0])
let f = frequency
let above = real(f) gt 30e6
let notch = -1
let idx = 0
let lowest = 1e9
let nf = length(f)
repeat $&nf
  if (above[idx] > 0.5 & pnorm[idx] < lowest)
    let lowest = pnorm[idx]
    let notch = real(f[idx])
  end
  let idx = idx + 1
end
let a100 = -1
meas ac a100 find pnorm at=100e6
if (pole < 0 or rpole < 0 or notch < 0 or a100 < 0)
  echo "error: a measure failed"
  quit 1
end
let gain = g0
let pole_mhz = pole / 1e6
let rc_pole_mhz = rpole / 1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"
echo "rc_pole_mhz = $&rc_pole_mhz"
echo "peak_db = $&peak_db"
let notch_mhz = notch / 1e6
let att100_db = 20 * log10(a100)
echo "notch_mhz = $&notch_mhz"
echo "att100_db = $&att100_db"
.endc
.end
