Oscillator
==========

The oscillator is a three-stage current-starved ring (``circuits/ring.spice``)
with a four-bit MIM band on every stage node, and an 11-bit current DAC
(``circuits/dac.spice``) whose output joins the v2i's at the ring's control
node ``ctl``. Both take their unit current from the bias line ``vbt``, whose
current is compensated for the ring's own temperature dependence, so the DAC
span stays a fixed share of the ring's control current over corners and
temperature.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - ``ring``
     - ``ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd vss``
   * - ``dac``
     - ``d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 iout vbt vdd vss``

``vbt`` is a PMOS gate line that gives 10 uA in every ``pfet_01v8`` w=4 l=1
unit at the typical corner. Band code 0 is the fastest band. A higher DAC code
raises the current into ``ctl`` and the frequency.

Ring
----

The control diode mirrors 26 ``vbt`` units (260 uA at tt) plus the DAC and
v2i currents 1:1 into the NMOS starving devices of every stage, and through a
one-third leg into a PMOS diode whose stage devices run at four times that
current. The DAC's full scale is about three quarters of the base current, so
one band covers about 1.6 times in frequency. Every stage node carries four
switched MIM capacitors of 4.5, 8.5, 16 and 31 fF and no fixed capacitor, so
band 0 is loaded by the next stage's gates and the switches alone. The small
capacitors are drawn above binary because the off plate's own capacitance
takes a larger share of them.

The inverting devices are 0.18 um long. At minimum length a stage's gain at
its balanced point fell below what a three-stage ring needs at ff, 1.89 V,
125 °C and the lowest current, and band 0 at code 0 stopped after a few
cycles. At 0.18 um band 0 at code 0 still oscillates there with the base
current cut from 26 to 19 units (development runs of the ring bench's deck,
schematic).

A switched capacitor whose switch is off has its bottom plate held to its own
stage node by a minimum NMOS that is on while the band bit is clear. The plate
then rests at the node's mean voltage, which is also where the balanced
operating point puts it, and follows the node through the capacitor. It stays
inside the rails, both junctions of the switch stay reverse biased, and the
frequency does not drift after start-up. A plate held to a fixed voltage
through a weak device cannot be weak enough at 1 GHz for the 4.5 fF unit
without adding more capacitance than the unit itself.

DAC
---

Bits 0 to 4 are fine units of one LSB (about 99 nA), mirrored from one coarse
unit into a 32-unit diode so that the carry from bit 4 to bit 5 rests on
matching. Bits 5 to 10 are binary groups of 32-LSB coarse units taken straight
from ``vbt``. Every source conducts all the time, into ``iout`` or into a dump
diode sized to sit near the control voltage, so a code change moves no stored
charge into ``ctl``.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Figures
   * - ``ring`` (``benches/ring.sp``)
     - ring with the DAC at codes 0 and 2047, v2i at its midpoint, outbuf, the corrector with its 500 fF spine load and the first divider
     - ``f_low_ghz``, ``f_high_ghz``, ``overlap_pct``, ``band_step_pct``, ``kf_mhz_per_ua``, the frequency of every band at both codes
   * - ``temperature`` (``benches/temperature.sp``)
     - the same loads; the band for 1.2 GHz chosen at one temperature extreme as the calibration chooses it, then the code for 1.2 GHz in that band at the other extreme
     - ``hold_pct`` (worse of both directions), ``drift_cold_pct`` and ``drift_hot_pct`` (frequency change at fixed band and mid-code as a share of the band's DAC span)
   * - ``ring_settle`` (``benches/ring_settle.sp``)
     - the calibration's count deck: ring, dividers to the counter clock, corrector, proportional path from a muted mixer; counts at 20 ns and at 1.35 us
     - ``settle_mhz``, ``f_early_mhz``, ``f_late_mhz``, the off plate's mean and extremes
   * - ``dac`` (``benches/blocks/dac.sp``)
     - DC sweep of all 2048 codes into 0.8 V
     - ``lsb_na``, ``fs_ua``, ``monotonic``, ``dnl_lsb_max``

The temperature bench sets the temperature with ``option temp`` after every
``reset``, because ``reset`` restores the deck's own ``.temp``. Its log prints
the analysis temperature of every run.

Results
-------

Every figure below is schematic, from ``signoff sim signoff/mixlock.toml
BENCH --corner CORNER`` with the bias's compensated ``vbt`` line. The
temperature extremes of the ring bench come from ``--at temp=-40,125``.

.. list-table:: Ring bench
   :header-rows: 1

   * - Corner
     - Lowest band, code 0 (GHz)
     - Highest band, code 2047 (GHz)
     - Smallest overlap (%)
     - Largest band step (% of span)
   * - tt
     - 0.509
     - 1.857
     - 72.2
     - 30.7
   * - slow (125 °C)
     - 0.381
     - 1.511
     - 61.1
     - 39.3
   * - slow at -40 °C
     - 0.371
     - 1.473
     - 72.2
     - 35.1
   * - fast (-40 °C)
     - 0.692
     - 2.351
     - 78.8
     - 25.6
   * - fast at 125 °C
     - 0.657
     - 2.305
     - 70.2
     - 33.5

At tt the ring's gain is 2.20 MHz/uA near 1.23 GHz (band 3), so one DAC LSB
moves the ring by about 0.22 MHz. The ``vbt`` current, read from the DAC's full
scale, is 0.785 of its tt value at the slow corner and 1.24 at the fast corner.
This spread sets how far the range reaches at the corners. The largest band
step, 39.3 % of the narrower band's span at slow and 125 °C, lies between
bands 0 and 1, where the band capacitor adds most to a stage node that has no
fixed capacitor.

.. list-table:: Temperature bench
   :header-rows: 1

   * - Corner
     - ``hold_pct`` (%)
     - Band, calibrated cold / hot
     - Drift, cold to hot (% of span)
   * - tt
     - 36.0
     - 3 / 4
     - 6.7
   * - slow
     - 34.5
     - 1 / 1
     - 19.6
   * - fast
     - 41.5
     - 8 / 8
     - -7.5

The count deck (``ring_settle`` at tt, band 3, code 800) counted 1167.5 MHz
20 ns after start and 1167.3 MHz at 1.35 us, 0.25 MHz apart. The off plate of
the first stage's 16 fF capacitor had a mean of 0.818 V in both windows and
swung between 0.06 and 1.61 V. The ring bench takes about 85 s a temperature
on an idle core and 220 to 250 s with the machine fully loaded, the temperature
bench about 270 s and the count deck about 12 minutes (loaded).
