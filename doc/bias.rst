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

Filter on vbt
-------------

The ring's whole control current, base and DAC together, is mirrored about
19 times from the 20 uA ``vbt`` branch, so the flicker noise of the summing
mirror and of the beta multiplier reaches the ring multiplied by that ratio.
The diode branch therefore drives the ``vbt`` line through a 1 Mohm
res_high_po into the line's 7.2 pF reservoir, a corner near 22 kHz. An nmos
switch bypasses the resistor after power-up until a weak ``vbp`` source has
charged a 1.5 pF timer past an inverter, about 2.5 us at tt, so the line
settles with the bias and not over the filter's 7 us. A first cut with
500 kohm into a doubled reservoir settled in 2.59 us at slow and 125 °C,
because the larger reservoir, pulled up with the supply, takes longer to
come down to its level.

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
--corner tt,slow,fast --at temp=-40,27,125`` on commit ba7c4d6 (schematic):

====== ====== ======= ======= ======= ========= ======== ======= =======
Corner Temp   vbn     vbp     vbt     Ring base Supply   1 us    20 ns
====== ====== ======= ======= ======= ========= ======== ======= =======
tt     -40 °C 8.53 uA 8.09 uA 10.7 uA 343 uA    90.7 uA  1.37 us 0.58 us
tt     27 °C  10.6 uA 10.1 uA 10.1 uA 323 uA    90.8 uA  1.38 us 0.62 us
tt     125 °C 13.1 uA 12.7 uA 8.83 uA 284 uA    88.8 uA  1.44 us 0.72 us
slow   -40 °C 7.08 uA 6.64 uA 9.54 uA 306 uA    80.2 uA  1.57 us 0.74 us
slow   125 °C 10.9 uA 10.5 uA 7.88 uA 253 uA    81.6 uA  1.67 us 0.90 us
fast   -40 °C 10.6 uA 10.1 uA 12.3 uA 395 uA    105 uA   1.21 us 0.45 us
fast   125 °C 16.6 uA 16.1 uA 10.3 uA 331 uA    105 uA   1.23 us 0.55 us
====== ====== ======= ======= ======= ========= ======== ======= =======

Supply is the block's own current. The last two columns give the last time
any unit current is more than 2 % from its final value, counted from the
start of the 1 us and the 20 ns supply ramp. The crossings are in the crossing corners document.

Ring frequency at a fixed band and mid-code, from the ``ring_drift`` bench of
a ``.ci/run`` of this release (fresh clone of commit c4592d5, schematic,
ring with 0.18 um inverters and no fixed stage capacitor); the last one, on
commit e0e50e5, gave the same figures:

====== ==== ======= ======= ======= =====================
Corner Band -40 °C  27 °C   125 °C  125 °C against -40 °C
====== ==== ======= ======= ======= =====================
tt     4    1.148   1.165   1.165   +1.4 %
slow   1    1.140   1.175   1.210   +5.9 %
fast   8    1.199   1.196   1.164   -2.9 %
====== ==== ======= ======= ======= =====================

Frequencies are in GHz. The first bias, whose ring current came from the beta
multiplier, ran 54 % faster at 125 °C than at -40 °C at tt. The remaining
drift at the slow and fast corners comes from the ring's own rise with
temperature at a fixed current, which differs between those corners, so no
single temperature coefficient of ``vbt`` can cancel it at both. The change
stays within 6 % at every corner.
