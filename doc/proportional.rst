Proportional path
=================

The proportional path turns the mixer's differential output into a current at the ring's control node. The amplifier (``amp``) has a gain of 5 with a twin-T network as its input element, and an RC pole at its outputs. The V-to-I converter (``v2i``) is a degenerated pair whose transconductance is set by the 5-bit gain code. Every figure below is from a schematic run of the named bench through ``signoff sim signoff/mixlock.toml BENCH --corner CORNER``. The three tables, and the v2i figures that follow its table, come from runs at tt, slow and fast on commit 9eacf11.

Small-signal response
---------------------

From the mixer output to the v2i current the path is

.. math::

   H(s) = A \, G_m \, \frac{1 + s^2/\omega_n^2}{1 + s/\omega_n} \, \frac{1}{1 + s/\omega_a} \, \frac{1}{1 + s/\omega_{rc}} \, \frac{1}{1 + s/\omega_v}

where the first fraction is the twin-T's transfer admittance into the amplifier's summing node, :math:`\omega_a` the amplifier's roll-off, :math:`\omega_{rc}` the output RC and :math:`\omega_v` the pole of the v2i's output mirror (about 100 MHz). The twin-T null is a transmission zero of the network itself, so its frequency depends only on the RC product of its units and not on the mixer's source impedance or the amplifier's input. Its depth is set by the matching of the units: the shunt resistor and capacitor are two units in parallel.

.. list-table:: Amplifier bench (``amp``), schematic
   :header-rows: 1

   * - corner
     - gain
     - roll-off (MHz)
     - output RC (MHz)
     - twin-T null (MHz)
     - output common mode (V)
   * - tt
     - 5.01
     - 17.4
     - 24.0
     - 105
     - 1.11
   * - slow
     - 4.96
     - 12.9
     - 18.3
     - 79
     - 1.08
   * - fast
     - 5.04
     - 23.2
     - 31.5
     - 145
     - 1.18

The null moves with the RC product by about ±30 % over the corners, which is why it is placed near 105 MHz at tt: at 100 MHz it still gives more than 9 dB at the fast corner, where the RC poles alone attenuate least.

Ripple in lock
--------------

In lock the mixer output is a 100 MHz square wave of zero mean. The ``chain`` bench runs refbuf, mixer, intdump and comparator, amplifier and v2i into a copy of the ring's control node, with the divided clock placed at quadrature at the mixer pins and fed through kit inverters. Its AC run gives the path's gain and phase lag at the 2.2 MHz crossover, and its transient the 100 and 50 MHz components of the v2i current over eight 100 MHz cycles after 100 ns of settling, each signal's mean and slope removed first. The gain code is 14.

.. list-table:: Chain bench (``chain``), schematic, gain code 14
   :header-rows: 1

   * - corner
     - path gain at 2.2 MHz (uA/V)
     - phase lag at 2.2 MHz (deg)
     - 100 MHz loss against DC (dB)
     - 100 MHz current (uA)
     - 50 MHz current (uA)
   * - tt
     - 115.9
     - 15.2
     - -56.1
     - 0.073
     - 0.022
   * - slow
     - 96.9
     - 19.5
     - -46.4
     - 0.219
     - 0.009
   * - fast
     - 136.8
     - 11.9
     - -35.8
     - 0.769
     - 0.047

For a narrow-band frequency modulation the spur at 100 MHz offset is :math:`20 \log_{10}(K_f \, i_{100} / 2 f_m)` with :math:`f_m` = 100 MHz, so the 100 MHz current tracks the spur once it is scaled to the transconductance that the gain trim selects.

Gain law
--------

The gain code is a floating-point number. Bits ``g3`` and ``g4`` are the exponent: they select one of four degeneration values a factor of 37/21 apart, through a thermometer decode that shorts three resistor segments in turn. Bits ``g0`` to ``g2`` are the mantissa: they add 2, 4 and 8 units to an output mirror of 21 units on both the pmos and the nmos side, so the standing current still cancels. Within a group of eight codes the transconductance is linear in the code, with steps from 9.5 % down to 6 %, and the step from one group to the next lies between 6.4 and 9.6 % at the three corners. The output offset depends on the mantissa only.

.. list-table:: v2i bench (``v2i``), schematic: transconductance (uA/V) and offset (uA)
   :header-rows: 1

   * - code
     - tt
     - slow
     - fast
     - offset tt
     - offset slow
     - offset fast
   * - 0
     - 8.26
     - 7.12
     - 9.57
     - -0.12
     - -0.01
     - -0.17
   * - 8
     - 14.93
     - 12.74
     - 17.44
     - -0.12
     - -0.01
     - -0.17
   * - 16
     - 26.58
     - 22.50
     - 31.22
     - -0.12
     - -0.01
     - -0.17
   * - 24
     - 47.57
     - 39.84
     - 56.20
     - -0.12
     - -0.01
     - -0.17
   * - 31
     - 79.02
     - 66.13
     - 93.40
     - -0.20
     - -0.04
     - -0.30

The bench prints every code (``gm_cN`` and ``off_cN``). The transconductance follows the degeneration resistors, about 15 % low at the slow corner and 17 % high at the fast corner. At both temperature extremes of every corner the law stays monotonic with steps from 5.3 to 9.6 %, the largest offset is 0.40 uA (fast at 125 °C) and the output swings at least 19 uA either side of its midpoint at code 16 before its transconductance halves.

The gain trim sets the code at which :math:`K_{pd} \, A \, G_m \, K_f / N` gives a 2.2 MHz crossover. With the detector gain and ring gain of the first transistor loop (0.20, 0.25 and 0.17 V/rad, 2.27, 1.76 and 2.60 MHz/uA at tt, slow and fast), the wanted codes lie between 7.0 (fast, N = 16) and 24.0 (slow, N = 24, ring gain 0.6 times the schematic's for the extracted ring), inside 6.4 to 24.6. At tt and N = 24 the wanted code is 13.9.
