mixlock bring-up loop, behavioural blocks
* signs, levels and preset arithmetic before transistors; not a product netlist

.param fref=50e6 ndiv=24 fvco0=1.2e9
.param kpd_amp=0.314 gain_amp=5 gm=22e-6 kf=2.4e12
.param ivr_max=15e-6 dac_lsb_hz=0.18e6
.param preset_err_hz=1e6 ref_delay=1n
.param int_step_hz=22.5e3

* reference, first edge 1 ns late of quadrature
vref ref 0 pulse(0 1 {ref_delay} 20p 20p {0.5/fref-20p} {1/fref})

* excess phase of the oscillator, in cycles
* the proportional current and the integral frequency both add to the preset error
bfreq fx 0 v = {preset_err_hz} + {kf}*i(vv2i) + v(fint)
cphase phx 0 1
bphase 0 phx i = v(fx)*1e-9
.ic v(phx)=0

* divided clock, quadrature at t = T/4
bdiv div 0 v = 0.5 + 0.5*tanh(20*sin(2*pi*({fvco0}*time + 1e9*v(phx))/{ndiv} - pi/2))

* mixer: positive while ref xor div
bmix mix 0 v = {kpd_amp}*(2*abs(v(ref) - v(div)) - 1)

* amplifier pole 15 MHz, passive rc 25 MHz
bamp a1 0 v = {gain_amp}*v(mix)
ramp a1 a2 1k
camp a2 0 {1/(6.2832*1k*15e6)}
rrc a2 a3 1k
crc a3 0 {1/(6.2832*1k*25e6)}

* v2i, clipped
bv2i vi 0 v = {ivr_max}*tanh({gm}*v(a3)/{ivr_max})
vv2i vi vix 0
rv2i vix 0 1

* integrate and dump over one reference period
bintin 0 vint i = v(mix)*1e-9
cint vint 0 1p
sreset vint 0 rst 0 swrst
vrst rst 0 pulse(0 1 {ref_delay+2p} 1p 1p 8p {1/fref})
.model swrst sw vt=0.5 vh=0.1 ron=1 roff=1e12

* comparator sampled on the rising reference edge
abridge [ref vint] [dref dint] adc1
.model adc1 adc_bridge in_low=0.0 in_high=1e-12 rise_delay=1p fall_delay=1p
aff dint dref nset nreset cmpd nq ff1
.model ff1 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
aset nset zeros
areset nreset zeros
.model zeros d_pulldown load=0
abridge2 [cmpd] [cmp] dac1
.model dac1 dac_bridge out_low=-1 out_high=1 t_rise=10p t_fall=10p

* integral path: one step of int_step_hz per decision
bintf 0 fint i = {int_step_hz*fref}*v(cmp)*1e-9
cintf fint 0 1n
.ic v(fint)=0

.options method=trap
.control
set num_threads=1
tran 20p 3.2u 0 20p uic
meas tran imean avg i(vv2i) from=2.6u to=3.0u
meas tran fimean avg v(fint) from=2.6u to=3.0u
meas tran tref when v(ref)=0.5 rise=150
meas tran tdiv when v(div)=0.5 rise=150
let offset_ps = (tdiv - tref - 5n)*1e12
let v2i_ua = imean*1e6
let fint_mhz = fimean*1e-6
echo "offset_ps = $&offset_ps"
echo "v2i_mean_ua = $&v2i_ua"
echo "integral_mhz = $&fint_mhz"
wrdata bringup.dat v(ref) v(div) v(a3) v(cmp) v(fint) i(vv2i)
.endc
.end
