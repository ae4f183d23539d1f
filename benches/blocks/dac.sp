dac: tracking steps, re-centring errors and full scale over the coarse and tracking codes
vdd vdd 0 {vdd}
xbias vbn vbp vbt vdd 0 bias

* output held at the ring's control voltage, 0.72 to 0.86 V over the corners, read at
* both ends of a wider span
.param vlow=0.7 vhigh=0.9
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}
vout iout 0 {vlow}

* point index into (coarse, track), as the logic's registers would hold them
* 0-64: coarse 31 with track 0 to 64, the tracking steps
* 65-320: coarse c = 0 to 63 with track 8, 25, 39 and 56, the re-centrings
* 321: code 2047 (coarse 63, track 31), 322: code 0
vpoint point 0 0
bn n 0 v = floor(v(point) + 0.5)
bslot slot 0 v = v(n) - 65 - 4 * floor((v(n) - 65) / 4)
bcoarse coarse 0 v = v(n) < 64.5 ? 31 : v(n) < 320.5 ? floor((v(n) - 65) / 4) : v(n) < 321.5 ? 63 : 0
btrack track 0 v = v(n) < 64.5 ? v(n) : v(n) < 320.5 ? 8 + (v(slot) > 0.5 ? 17 : 0) + (v(slot) > 1.5 ? 14 : 0) + (v(slot) > 2.5 ? 17 : 0) : v(n) < 321.5 ? 31 : 0

* lines and complements, all from the same registered state
bc0 dacc0 0 v = {vdd} * (floor((v(coarse) + 0.5) / 1) - 2 * floor((v(coarse) + 0.5) / 2))
bc1 dacc1 0 v = {vdd} * (floor((v(coarse) + 0.5) / 2) - 2 * floor((v(coarse) + 0.5) / 4))
bc2 dacc2 0 v = {vdd} * (floor((v(coarse) + 0.5) / 4) - 2 * floor((v(coarse) + 0.5) / 8))
bc3 dacc3 0 v = {vdd} * (floor((v(coarse) + 0.5) / 8) - 2 * floor((v(coarse) + 0.5) / 16))
bc4 dacc4 0 v = {vdd} * (floor((v(coarse) + 0.5) / 16) - 2 * floor((v(coarse) + 0.5) / 32))
bc5 dacc5 0 v = {vdd} * (floor((v(coarse) + 0.5) / 32) - 2 * floor((v(coarse) + 0.5) / 64))
bcb0 daccb0 0 v = {vdd} - v(dacc0)
bcb1 daccb1 0 v = {vdd} - v(dacc1)
bcb2 daccb2 0 v = {vdd} - v(dacc2)
bcb3 daccb3 0 v = {vdd} - v(dacc3)
bcb4 daccb4 0 v = {vdd} - v(dacc4)
bcb5 daccb5 0 v = {vdd} - v(dacc5)
bt0 dact0 0 v = v(track) > 0.5 ? {vdd} : 0
bt1 dact1 0 v = v(track) > 1.5 ? {vdd} : 0
bt2 dact2 0 v = v(track) > 2.5 ? {vdd} : 0
bt3 dact3 0 v = v(track) > 3.5 ? {vdd} : 0
bt4 dact4 0 v = v(track) > 4.5 ? {vdd} : 0
bt5 dact5 0 v = v(track) > 5.5 ? {vdd} : 0
bt6 dact6 0 v = v(track) > 6.5 ? {vdd} : 0
bt7 dact7 0 v = v(track) > 7.5 ? {vdd} : 0
bt8 dact8 0 v = v(track) > 8.5 ? {vdd} : 0
bt9 dact9 0 v = v(track) > 9.5 ? {vdd} : 0
bt10 dact10 0 v = v(track) > 10.5 ? {vdd} : 0
bt11 dact11 0 v = v(track) > 11.5 ? {vdd} : 0
bt12 dact12 0 v = v(track) > 12.5 ? {vdd} : 0
bt13 dact13 0 v = v(track) > 13.5 ? {vdd} : 0
bt14 dact14 0 v = v(track) > 14.5 ? {vdd} : 0
bt15 dact15 0 v = v(track) > 15.5 ? {vdd} : 0
bt16 dact16 0 v = v(track) > 16.5 ? {vdd} : 0
bt17 dact17 0 v = v(track) > 17.5 ? {vdd} : 0
bt18 dact18 0 v = v(track) > 18.5 ? {vdd} : 0
bt19 dact19 0 v = v(track) > 19.5 ? {vdd} : 0
bt20 dact20 0 v = v(track) > 20.5 ? {vdd} : 0
bt21 dact21 0 v = v(track) > 21.5 ? {vdd} : 0
bt22 dact22 0 v = v(track) > 22.5 ? {vdd} : 0
bt23 dact23 0 v = v(track) > 23.5 ? {vdd} : 0
bt24 dact24 0 v = v(track) > 24.5 ? {vdd} : 0
bt25 dact25 0 v = v(track) > 25.5 ? {vdd} : 0
bt26 dact26 0 v = v(track) > 26.5 ? {vdd} : 0
bt27 dact27 0 v = v(track) > 27.5 ? {vdd} : 0
bt28 dact28 0 v = v(track) > 28.5 ? {vdd} : 0
bt29 dact29 0 v = v(track) > 29.5 ? {vdd} : 0
bt30 dact30 0 v = v(track) > 30.5 ? {vdd} : 0
bt31 dact31 0 v = v(track) > 31.5 ? {vdd} : 0
bt32 dact32 0 v = v(track) > 32.5 ? {vdd} : 0
bt33 dact33 0 v = v(track) > 33.5 ? {vdd} : 0
bt34 dact34 0 v = v(track) > 34.5 ? {vdd} : 0
bt35 dact35 0 v = v(track) > 35.5 ? {vdd} : 0
bt36 dact36 0 v = v(track) > 36.5 ? {vdd} : 0
bt37 dact37 0 v = v(track) > 37.5 ? {vdd} : 0
bt38 dact38 0 v = v(track) > 38.5 ? {vdd} : 0
bt39 dact39 0 v = v(track) > 39.5 ? {vdd} : 0
bt40 dact40 0 v = v(track) > 40.5 ? {vdd} : 0
bt41 dact41 0 v = v(track) > 41.5 ? {vdd} : 0
bt42 dact42 0 v = v(track) > 42.5 ? {vdd} : 0
bt43 dact43 0 v = v(track) > 43.5 ? {vdd} : 0
bt44 dact44 0 v = v(track) > 44.5 ? {vdd} : 0
bt45 dact45 0 v = v(track) > 45.5 ? {vdd} : 0
bt46 dact46 0 v = v(track) > 46.5 ? {vdd} : 0
bt47 dact47 0 v = v(track) > 47.5 ? {vdd} : 0
bt48 dact48 0 v = v(track) > 48.5 ? {vdd} : 0
bt49 dact49 0 v = v(track) > 49.5 ? {vdd} : 0
bt50 dact50 0 v = v(track) > 50.5 ? {vdd} : 0
bt51 dact51 0 v = v(track) > 51.5 ? {vdd} : 0
bt52 dact52 0 v = v(track) > 52.5 ? {vdd} : 0
bt53 dact53 0 v = v(track) > 53.5 ? {vdd} : 0
bt54 dact54 0 v = v(track) > 54.5 ? {vdd} : 0
bt55 dact55 0 v = v(track) > 55.5 ? {vdd} : 0
bt56 dact56 0 v = v(track) > 56.5 ? {vdd} : 0
bt57 dact57 0 v = v(track) > 57.5 ? {vdd} : 0
bt58 dact58 0 v = v(track) > 58.5 ? {vdd} : 0
bt59 dact59 0 v = v(track) > 59.5 ? {vdd} : 0
bt60 dact60 0 v = v(track) > 60.5 ? {vdd} : 0
bt61 dact61 0 v = v(track) > 61.5 ? {vdd} : 0
bt62 dact62 0 v = v(track) > 62.5 ? {vdd} : 0
bt63 dact63 0 v = v(track) > 63.5 ? {vdd} : 0
btb0 dactb0 0 v = {vdd} - v(dact0)
btb1 dactb1 0 v = {vdd} - v(dact1)
btb2 dactb2 0 v = {vdd} - v(dact2)
btb3 dactb3 0 v = {vdd} - v(dact3)
btb4 dactb4 0 v = {vdd} - v(dact4)
btb5 dactb5 0 v = {vdd} - v(dact5)
btb6 dactb6 0 v = {vdd} - v(dact6)
btb7 dactb7 0 v = {vdd} - v(dact7)
btb8 dactb8 0 v = {vdd} - v(dact8)
btb9 dactb9 0 v = {vdd} - v(dact9)
btb10 dactb10 0 v = {vdd} - v(dact10)
btb11 dactb11 0 v = {vdd} - v(dact11)
btb12 dactb12 0 v = {vdd} - v(dact12)
btb13 dactb13 0 v = {vdd} - v(dact13)
btb14 dactb14 0 v = {vdd} - v(dact14)
btb15 dactb15 0 v = {vdd} - v(dact15)
btb16 dactb16 0 v = {vdd} - v(dact16)
btb17 dactb17 0 v = {vdd} - v(dact17)
btb18 dactb18 0 v = {vdd} - v(dact18)
btb19 dactb19 0 v = {vdd} - v(dact19)
btb20 dactb20 0 v = {vdd} - v(dact20)
btb21 dactb21 0 v = {vdd} - v(dact21)
btb22 dactb22 0 v = {vdd} - v(dact22)
btb23 dactb23 0 v = {vdd} - v(dact23)
btb24 dactb24 0 v = {vdd} - v(dact24)
btb25 dactb25 0 v = {vdd} - v(dact25)
btb26 dactb26 0 v = {vdd} - v(dact26)
btb27 dactb27 0 v = {vdd} - v(dact27)
btb28 dactb28 0 v = {vdd} - v(dact28)
btb29 dactb29 0 v = {vdd} - v(dact29)
btb30 dactb30 0 v = {vdd} - v(dact30)
btb31 dactb31 0 v = {vdd} - v(dact31)
btb32 dactb32 0 v = {vdd} - v(dact32)
btb33 dactb33 0 v = {vdd} - v(dact33)
btb34 dactb34 0 v = {vdd} - v(dact34)
btb35 dactb35 0 v = {vdd} - v(dact35)
btb36 dactb36 0 v = {vdd} - v(dact36)
btb37 dactb37 0 v = {vdd} - v(dact37)
btb38 dactb38 0 v = {vdd} - v(dact38)
btb39 dactb39 0 v = {vdd} - v(dact39)
btb40 dactb40 0 v = {vdd} - v(dact40)
btb41 dactb41 0 v = {vdd} - v(dact41)
btb42 dactb42 0 v = {vdd} - v(dact42)
btb43 dactb43 0 v = {vdd} - v(dact43)
btb44 dactb44 0 v = {vdd} - v(dact44)
btb45 dactb45 0 v = {vdd} - v(dact45)
btb46 dactb46 0 v = {vdd} - v(dact46)
btb47 dactb47 0 v = {vdd} - v(dact47)
btb48 dactb48 0 v = {vdd} - v(dact48)
btb49 dactb49 0 v = {vdd} - v(dact49)
btb50 dactb50 0 v = {vdd} - v(dact50)
btb51 dactb51 0 v = {vdd} - v(dact51)
btb52 dactb52 0 v = {vdd} - v(dact52)
btb53 dactb53 0 v = {vdd} - v(dact53)
btb54 dactb54 0 v = {vdd} - v(dact54)
btb55 dactb55 0 v = {vdd} - v(dact55)
btb56 dactb56 0 v = {vdd} - v(dact56)
btb57 dactb57 0 v = {vdd} - v(dact57)
btb58 dactb58 0 v = {vdd} - v(dact58)
btb59 dactb59 0 v = {vdd} - v(dact59)
btb60 dactb60 0 v = {vdd} - v(dact60)
btb61 dactb61 0 v = {vdd} - v(dact61)
btb62 dactb62 0 v = {vdd} - v(dact62)
btb63 dactb63 0 v = {vdd} - v(dact63)

xdac dacc0 dacc1 dacc2 dacc3 dacc4 dacc5 daccb0 daccb1 daccb2 daccb3 daccb4 daccb5
+ iout dump vbf vbt vdd 0 dac
xtrack0 dact0 dact1 dact2 dact3 dact4 dact5 dact6 dact7 dact8 dact9 dact10 dact11 dact12 dact13 dact14 dact15
+ dact16 dact17 dact18 dact19 dact20 dact21 dact22 dact23 dact24 dact25 dact26 dact27 dact28 dact29 dact30 dact31
+ dactb0 dactb1 dactb2 dactb3 dactb4 dactb5 dactb6 dactb7 dactb8 dactb9 dactb10 dactb11 dactb12 dactb13 dactb14 dactb15
+ dactb16 dactb17 dactb18 dactb19 dactb20 dactb21 dactb22 dactb23 dactb24 dactb25 dactb26 dactb27 dactb28 dactb29 dactb30 dactb31
+ iout dump vbf vdd dactrack
xtrack1 dact32 dact33 dact34 dact35 dact36 dact37 dact38 dact39 dact40 dact41 dact42 dact43 dact44 dact45 dact46 dact47
+ dact48 dact49 dact50 dact51 dact52 dact53 dact54 dact55 dact56 dact57 dact58 dact59 dact60 dact61 dact62 dact63
+ dactb32 dactb33 dactb34 dactb35 dactb36 dactb37 dactb38 dactb39 dactb40 dactb41 dactb42 dactb43 dactb44 dactb45 dactb46 dactb47
+ dactb48 dactb49 dactb50 dactb51 dactb52 dactb53 dactb54 dactb55 dactb56 dactb57 dactb58 dactb59 dactb60 dactb61 dactb62 dactb63
+ iout dump vbf vdd dactrack

.options method=trap
.control
set num_threads=1
setplot const
let points = 323
let vlist = vector(2)
let vlist[0] = vlow
let vlist[1] = vhigh
let fs_each = vector(2)
let zero_na = 0
let track_step_max_lsb = 0
let track_step_min_lsb = 1e9
let coarse_error_max_lsb = 0
let coarse_error_carry_lsb = 0
let lsb_each = vector(2)

let pass = 0
while pass lt 2
  let vnow = vlist[pass]
  alter vout dc = $&vnow
  dc vpoint 0 322 1
  let iout = i(vout)
  if length(iout) ne const.points
    echo "dac: sweep at $&vnow V has $&length(iout) points, not 323"
    quit 1
  end

  * tracking part at coarse 31
  let lsb = (iout[64] - iout[0]) / 64
  if lsb le 0
    echo "dac: no tracking current at $&vnow V"
    quit 1
  end
  let step = (iout[1,64] - iout[0,63]) / lsb

  * re-centrings up, (c, 56) to (c + 1, 25), and down, (c + 1, 8) to (c, 39), each
  * ideally one lsb
  let c = 0
  let worst = 0
  while c lt 63
    let base = 65 + 4 * c
    let up = (iout[base + 5] - iout[base + 3]) / lsb - 1
    let down = (iout[base + 2] - iout[base + 4]) / lsb + 1
    if abs(up) gt worst
      let worst = abs(up)
    end
    if abs(down) gt worst
      let worst = abs(down)
    end
    if c eq 31
      let carry = up
    end
    let c = c + 1
  end

  let const.lsb_each[pass] = lsb * 1e9
  let const.fs_each[pass] = (iout[321] - iout[322]) * 1e6
  let const.zero_na = max(const.zero_na, abs(iout[322]) * 1e9)
  let const.track_step_max_lsb = max(const.track_step_max_lsb, vecmax(step))
  let const.track_step_min_lsb = min(const.track_step_min_lsb, vecmin(step))
  if worst gt const.coarse_error_max_lsb
    let const.coarse_error_max_lsb = worst
  end
  if abs(carry) gt abs(const.coarse_error_carry_lsb)
    let const.coarse_error_carry_lsb = carry
  end
  echo "dac: at $&vnow V lsb $&lsb, worst re-centring $&worst lsb, 31 to 32 $&carry lsb"
  setplot const
  let pass = pass + 1
end

* figures at the low end, where the sources have the most headroom; the shift is the
* loss towards the high end
let lsb_na = lsb_each[0]
let fs_ua = fs_each[0]
let fs_shift_pct = (fs_each[1] - fs_each[0]) / fs_each[0] * 100
let lsb_shift_pct = (lsb_each[1] - lsb_each[0]) / lsb_each[0] * 100
echo "lsb_na = $&lsb_na"
echo "fs_ua = $&fs_ua"
echo "zero_na = $&zero_na"
echo "track_step_max_lsb = $&track_step_max_lsb"
echo "track_step_min_lsb = $&track_step_min_lsb"
echo "coarse_error_max_lsb = $&coarse_error_max_lsb"
echo "coarse_error_carry_lsb = $&coarse_error_carry_lsb"
echo "fs_shift_pct = $&fs_shift_pct"
echo "lsb_shift_pct = $&lsb_shift_pct"
.endc
.end
