Bias
====

The bias block (``circuits/bias.spice``) contains a beta multiplier, which
sets the ``vbn`` and ``vbp`` lines, and a threshold-referenced loop, whose
current is summed with a share of the beta multiplier's current to set the
``vbt`` line of the ring and the DAC. Both start from a 0 V supply ramp on
their own start-up devices.

Ports
-----

===== ======================================= ================================= ==========
Port  Use                                     Unit mirror                       Unit at tt
===== ======================================= ================================= ==========
vbn   mixer, amplifier, v2i, intdump,         nfet_01v8 w=2 l=1, source at vss  10 uA
      comparator, corrector
vbp   the same blocks                         pfet_01v8 w=4 l=1, source at vdd  10 uA
vbt   ring base current and DAC unit current  pfet_01v8 w=4 l=1, source at vdd  10 uA
vdd   supply, 1.8 V within 5 %
vss   ground
===== ======================================= ================================= ==========

The unit currents are at 27 °C. The vbn and vbp currents rise with
temperature as a beta multiplier's do, and the vbt current falls.

Headroom
--------

At ss, 1.71 V and -40 °C a pfet_01v8 unit diode needs well over 1.2 V for
10 uA, so a branch that stacks it over an nfet_01v8 diode cannot conduct
there. The first bias stacked them in its beta multiplier and collapsed to
53 uA of supply current. The beta multiplier's mirror is therefore
pfet_01v8_lvt, and the ``vbp`` and ``vbt`` diodes each sit over an nmos sink
that needs only its saturation voltage. The threshold loop stacks an lvt pmos
diode, an lvt follower and the gate voltage of a wide lvt nmos in weak
inversion. The crossing runs show every unit current in place at ss, 1.71 V,
-40 °C.

Temperature compensation
------------------------

The ring at a fixed control current runs faster when hot, more at the slow
corner (ss, 1.71 V) than at the fast corner (ff, 1.89 V). The threshold loop
puts the gate voltage of an nfet_01v8_lvt (w=4 l=1 m=64) in weak inversion
across a res_high_po, a current that falls with temperature, and the beta
multiplier's current rises with it. The ``vbt`` diode takes 1.8 times the
loop current and about 5 uA of the beta current at tt. The share of each was
set on the ring itself so that the drift at the slow and fast corners is
about equal and of opposite sign.

The threshold loop has a gain near 12 and, by hand estimate, a second pole
near 18 MHz from the wide nmos, so the 1.8 pF MIM capacitor on its
high-impedance node sets the dominant pole. With 0.8 pF the loop still rang
at ff, 1.89 V, -40 °C. Its start-up device pulls the pmos diode's gate to ground, not
into the resistor node, because a kick into the resistor node held the wide
nmos on and the loop off, a second stable state.

Results
-------

The ``bias`` bench ramps the supply from 0 V in 20 ns and then, in a second
run, in 1 us, and loads each line with a unit mirror (drain at mid-rail),
``vbt`` also with the ring's 32-unit base mirror into 0.8 V. Both runs must
end within 1 % of each other. The bench integrates with gear, because trap
left the mirror currents ringing from one time step to the next after the
ramp by a few percent, which read as a slow settling tail.

The ``ring_drift`` bench runs the ring with its loads
(DAC at mid-code and ring base both on ``vbt``, v2i at midpoint, outbuf,
corrector with the 500 fF spine input, first divider), finds the band
nearest 1.2 GHz at 27 °C by bisection and runs that band at -40, 27 and
125 °C. Both are schematic runs.

Unit currents and start-up, from ``signoff sim signoff/mixlock.toml bias
--corner tt,slow,fast --at temp=-40,125`` and ``--corner tt`` on commit
ff859d6 (schematic):

====== ====== ======= ======= ======= ========= ======== ======= =======
Corner Temp   vbn     vbp     vbt     Ring base Supply   1 us    20 ns
====== ====== ======= ======= ======= ========= ======== ======= =======
tt     -40 °C 8.53 uA 8.09 uA 10.7 uA 343 uA    90.2 uA  0.98 us 0.19 us
tt     27 °C  10.6 uA 10.1 uA 10.0 uA 322 uA    90.3 uA  0.97 us 0.17 us
tt     125 °C 13.1 uA 12.7 uA 8.83 uA 283 uA    87.8 uA  0.97 us 0.15 us
slow   -40 °C 7.08 uA 6.64 uA 9.53 uA 306 uA    79.8 uA  1.06 us 0.23 us
slow   125 °C 10.9 uA 10.5 uA 7.88 uA 253 uA    76.7 uA  1.00 us 0.18 us
fast   -40 °C 10.6 uA 10.1 uA 12.3 uA 395 uA    105 uA   0.97 us 0.14 us
fast   125 °C 16.6 uA 16.1 uA 10.3 uA 331 uA    105 uA   0.97 us 0.17 us
====== ====== ======= ======= ======= ========= ======== ======= =======

Supply is the block's own current. The last two columns give the last time
any unit current is more than 2 % from its final value, counted from the
start of the 1 us and the 20 ns supply ramp. The crossings are in the crossing corners document.

Ring frequency at a fixed band and mid-code, from ``signoff sim
signoff/mixlock.toml ring_drift --corner tt,slow,fast`` on commit b3187b1
(schematic, ring with held band plates and the 11-bit DAC on ``vbt``):

====== ==== ======= ======= ======= =====================
Corner Band -40 °C  27 °C   125 °C  125 °C against -40 °C
====== ==== ======= ======= ======= =====================
tt     4    1.155   1.178   1.168   +1.1 %
slow   0    1.111   1.148   1.176   +5.7 %
fast   10   1.208   1.197   1.127   -6.7 %
====== ==== ======= ======= ======= =====================

Frequencies are in GHz. The first bias, whose ring current came from the beta
multiplier, ran 54 % faster at 125 °C than at -40 °C at tt. The remaining
drift at the slow and fast corners comes from the ring's own rise with
temperature at a fixed current, which differs between those corners, so no
single temperature coefficient of ``vbt`` can cancel it at both. The change
stays within 6 % (about ±3 %) at tt and slow, and is 6.7 % at fast.
