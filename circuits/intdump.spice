.subckt intdump inp inn clk clk_b vbn outp outn vdd vss
* clk_b is left unused: the toggle and the reset both run from clk

* split tails
* unit mirrors, 10 uA a side
mtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerated pair
* the inp device drains the outn side, so outp - outn follows the integral of inp - inn
* lvt keeps the tails in saturation down to the 0.72 V mixer output of the slow corner
* 8 um2 a side: 2.7 mV sigma of the vth difference
mgp dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
mgn dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 kohm: gain within 4 % up to the +-0.3 V mixer swing
rdeg sp sn vss sky130_fd_pr__res_high_po_0p35 l=40

* the drain nodes run across the capacitor array
cwdp dp vss 5f
cwdn dn vss 5f

* half select toggle
* tspc stage with d taken from its own inverting output
mt1 t1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mt2 t2 clk t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mt3 t2 qa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mt4 t3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mt5 t3 t2 t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mt6 t4 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives eight switch gates and the inverter
mt7 qa t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mt8 qa clk t5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mt9 t5 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mqp qb qa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mqn qb qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwqa qa vss 5f
cwqb qb vss 5f

* integrate steering
* half a integrates while qa is high, half b while it is low
msap dp qb ap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msan dn qb an vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msbp dp qa bp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msbn dn qa bn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors
* 0.5 pF: about 0.45 V of common-mode droop over one period
cap ap vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
can an vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cbp bp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cbn bn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* closed half to the comparator
* 2 um: outp/outn settle within the comparator clock delay
moap ap qa outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
moan an qa outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mobp bp qb outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mobn bn qb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* the closed half is reset through its output switches while clk is low,
* so outp/outn start every decision from vdd and charge sharing is common mode only
mrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mrn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends intdump
