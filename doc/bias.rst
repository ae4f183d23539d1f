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
switch bypasses the resistor until a weak ``vbp`` source has charged a
1.5 pF timer past an inverter, about 2.5 us after the ``vbt`` leg comes up at
tt, so the line settles with the bias and not over the filter's 7 us. A first
cut with 500 kohm into a doubled reservoir settled in 2.59 us at slow and
125 °C, because the larger reservoir, pulled up with the supply, takes longer
to come down to its level.

Restart
-------

The reservoir sits between ``vbt`` and ``vdd``, so the line follows every
supply step at once. While the leg is up, its diode follows the supply in the
same way and nothing moves. In a dip deep enough to take the leg out, the
diode's node collapses and the line relaxes towards it through the 1 Mohm, so
after the supply returns the line is off by tens of millivolts and comes back
only over the filter's 7 us. The ring moves by about 5 MHz per mV of ``vbt``
(Design review, DR-42), so only the bypass can bring the line back in time
for band search.

The timer is therefore held at 0 V whenever the leg is down. A copy of the
``vbt`` diode at a quarter of its size (pfet_01v8 w=2 l=1) drives the node
``leg_up`` against a sink at a fifth of the summing diode's current
(nfet_01v8 w=0.8 l=1). While the diode carries more than about 80 % of its
sink's current, ``leg_up`` stays within 0.2 V of ``vdd``. Below that, an
inverter turns on an nfet_01v8 (w=0.42 l=0.5) that discharges the timer and
so keeps the bypass on. The timer thus starts counting when the leg is up,
after the first power-up, a dip or a power cycle alike. Before this change the
timer was only ever charged. After a dip it stayed above the inverter's
threshold and the bypass did not fire, and after a short power cycle it kept
about 0.5 V on its well junction and the bypass was cut short.

The beta multiplier's start-up node is not used for the reset, because the
lvt mirror keeps running at 1.0 V and the node stays low through such a dip.
The reset adds 3 to 6 uA to the block's supply current.

The reset trips when the supply falls below about 1.25 to 1.4 V at tt, at
fast and at slow and -40 °C, and below about 1.1 to 1.2 V at slow and 125 °C.
A shallower dip leaves the leg running but still moves its gate voltage by a
few millivolts, and the filter keeps that for about 7 us. If the logic is
reset by such a dip and calibrates again, the ring is off by up to tens of
MHz when band search starts (see the results below). Only a reset input on
the block, driven by the logic's reset, can restart the timer there. The
block has no such input yet.

Results
-------

The ``bias`` bench runs three transients. The first two ramp the supply from
0 V in 20 ns and in 1 us, and both must end within 1 % of each other. The
third starts in 20 ns, dips the supply to 1.0 V for 2 us at 8 us and holds it
at 0 V for 10 us from 22 us, with 20 ns edges. Each line is loaded by a unit
mirror (drain at mid-rail), and ``vbt`` also as in the top, by the ring's
26-unit base mirror and the DAC at mid-code, both into a control node at
0.8 V that falls with the supply. The bench integrates with gear, because
trap left the mirror currents ringing from one time step to the next after
the ramp by a few percent, which read as a slow settling tail.

Band search starts on the 67th rising ``clk`` edge after ``rst_n`` rises
(Datasheet, section Calibration and lock), so at least 1.32 us later. The
bench takes ``rst_n`` as released when the supply is back and reads the
ring's control current (base mirror and DAC) 1.32 us after each return,
against its final value from the operating point. It also reads the worst
error from that instant to the end of the DAC preset, 11.54 us later. Both
are converted at 1.21 MHz/uA, the largest ring gain (``kf_mhz_per_ua``) of
the ring bench at tt, slow and fast and their temperature extremes, which is
found at tt and 125 °C. The smallest is 1.01 MHz/uA at fast and -40 °C. These
are the gains of the ring scaled for noise, drawn and extracted (ring bench on
commit 9703dca), about half the 2.15 MHz/uA of the ring before, which drew
half the current.

The ``ring_drift`` bench runs the ring with its loads
(DAC at mid-code and ring base both on ``vbt``, v2i at midpoint, outbuf,
corrector with the 500 fF spine input, first divider), finds the band
nearest 1.2 GHz at 27 °C by bisection and runs that band at -40, 27 and
125 °C. Both are schematic runs.

Unit currents and start-up, from ``signoff sim signoff/mixlock.toml bias
--corner tt,slow,fast --at temp=-40,27,125`` on commit 75f6f9b (schematic):

====== ====== ======= ======= ======= ========= ======== ======= =======
Corner Temp   vbn     vbp     vbt     Ring base Supply   1 us    20 ns
====== ====== ======= ======= ======= ========= ======== ======= =======
tt     -40 °C 8.53 uA 8.09 uA 10.7 uA 279 uA    94.4 uA  1.39 us 0.59 us
tt     27 °C  10.6 uA 10.1 uA 10.1 uA 262 uA    94.3 uA  1.38 us 0.62 us
tt     125 °C 13.1 uA 12.7 uA 8.83 uA 230 uA    91.7 uA  1.44 us 0.72 us
slow   -40 °C 7.08 uA 6.64 uA 9.54 uA 249 uA    83.5 uA  1.56 us 0.74 us
slow   125 °C 10.9 uA 10.5 uA 7.88 uA 205 uA    80.0 uA  1.67 us 0.90 us
fast   -40 °C 10.6 uA 10.1 uA 12.3 uA 321 uA    110 uA   1.21 us 0.46 us
fast   125 °C 16.6 uA 16.1 uA 10.3 uA 269 uA    111 uA   1.23 us 0.55 us
====== ====== ======= ======= ======= ========= ======== ======= =======

Supply is the block's own current, read just before the dip. The last two
columns give the last time any unit current is more than 2 % from its final
value, counted from the start of the 1 us and the 20 ns supply ramp. The same
bench on the circuit before the timer reset (commit e623dfc) read a supply
current 3.2 to 5.6 uA lower and the same settling times within 0.03 us. The
crossings are in the crossing corners document.

Restart figures from the same runs, and from the same bench on the circuit
before the timer reset. The error is in MHz of ring frequency.

====== ====== =========== =========== ============ ============ ============
Corner Temp   Dip, before Dip, after  Cycle,       Cycle, after Worst, after
                                      before
====== ====== =========== =========== ============ ============ ============
tt     -40 °C 347         0.002       0.08         0.002        0.92
tt     27 °C  231         0.002       0.69         0.002        0.74
tt     125 °C 115         0.11        0.09         0.11         0.43
slow   -40 °C 281         0.002       20.0         0.002        0.77
slow   125 °C 89.3        0.11        0.14         0.14         0.34
fast   -40 °C 441         0.002       0.98         0.002        1.10
fast   125 °C 159         0.10        0.27         0.11         0.58
====== ====== =========== =========== ============ ============ ============

Dip and cycle give the error when band search would start, after the dip to
1.0 V and after the 10 us at 0 V. The project rows ``bias_restart_dip`` and
``bias_restart_cycle`` hold them within 1.5 MHz at every corner and their
``_temp`` twins at -40 and 125 °C of slow and fast. Worst is the larger of
both cases' worst error over band search and the DAC preset. It comes from
the bypass switch's own turn-off about 2.5 us after the restart, which steps
the line by 0.1 to 0.2 mV and then relaxes over the filter's 7 us, and the
first power-up shows the same step. The bypass lasts 2.3 us after the supply
returns at fast and -40 °C and 3.8 us at slow and -40 °C. The crossing
corners, from ``signoff sim`` on the configuration that ``scripts/corners.py
--write-only`` writes, on the same commit, read at most 0.10 MHz when band
search would start and 0.77 MHz at worst.

The deck of the same commit, run by hand with the kit's mismatch switch on
(``MC_MM_SWITCH=1``, seeds 1 to 8) at tt, at slow and -40 °C and at fast and
125 °C, kept ``leg_up`` above 1.57 V in operation and below 0.09 V in the
dip, and read at most 0.11 MHz when band search would start. These are eight
samples and no statistical bound.

Dips that end above the reset's trip level, from the deck of the same commit
run by hand with its dip level changed (error when band search would start,
MHz):

========= ====== ====== ====== ====== ====== ======
Dip to    1.2 V  1.3 V  1.4 V  1.5 V  1.6 V  1.71 V
========= ====== ====== ====== ====== ====== ======
tt        0.002  55.7   26.4   14.1   8.0    3.1
slow      31.1   16.1   9.3    5.5    2.5
slow cold 0.002  0.002  36.0   12.9   4.7
fast      0.002  0.002  69.5   32.5   18.7   10.1
========= ====== ====== ====== ====== ====== ======

Slow cold is slow at -40 °C. Every other row is at its corner's own
temperature. The dip to 1.71 V is a step within the specification's supply
range, so it gives the error of a calibration that such a step interrupts.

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
