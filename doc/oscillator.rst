Oscillator
==========

The oscillator is a three-stage current-starved ring (``circuits/ring.spice``)
with a four-bit MIM band on every stage node, and an integral current DAC of
2048 LSB whose output joins the v2i's at the ring's control node ``ctl``. The
DAC is a coarse part in steps of 32 LSB (``circuits/dac.spice``) and a
tracking part of 64 one-LSB cells in two cells of 32 (``circuits/dactrack.spice``).
Both the ring and the DAC take their unit current from the bias line ``vbt``,
whose current is compensated for the ring's own temperature dependence, so the
DAC span stays a fixed share of the ring's control current over corners and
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
     - ``c0 .. c5 cb0 .. cb5 iout dump vbf vbt vdd vss``
   * - ``dactrack``
     - ``t0 .. t31 tb0 .. tb31 iout dump vbf vdd``

``vbt`` is a PMOS gate line that gives 10 uA in every ``pfet_01v8`` w=4 l=1
unit at the typical corner. Band code 0 is the fastest band. Coarse bit b
(``c0`` to ``c5``) adds 32 * 2^b LSB, and tracking cell i is on while ``t(i)``
is high; every line comes with its complement (``cb``, ``tb``), registered by
the logic on the same edge. A higher code raises the current into ``ctl`` and
the frequency.

The DAC is placed beside the analog top (``circuits/mixlock.spice``), not
inside it, and the top passes ``vbt`` out as a port. ngspice-45 leaves every
port at position 100 or beyond of a subcircuit unconnected when it reaches a
kit device, without a message (Design failures, "DAC lines beyond a
subcircuit's 99th port"), so neither the 140 lines nor a single DAC cell of
144 ports can pass through one subcircuit. No subcircuit of the design has
more than 99 ports.

Ring
----

The control diode carries 52 ``vbt`` units (520 uA at tt) plus the DAC and
v2i currents. It mirrors them at 6/5 into the NMOS starving devices of every
stage, and through a one-third leg into a PMOS diode whose stage devices run
at 4.8 times that leg, so the PMOS side carries 8/5 of the control current and
stays a third stronger than the NMOS side. The 6/5 ratio is set by the drawn
ring (see Layout below). The DAC's full scale is about three quarters of the base current, so
one band covers about 1.4 to 1.6 times in frequency. Every stage node carries four
switched pairs of MIM capacitors of 9, 17, 32 and 62 fF and no fixed capacitor, so
band 0 is loaded by the next stage's gates and the switches alone. The small
capacitors are drawn above binary because the off plate's own capacitance
takes a larger share of them.

The ring is sized for noise. Every device and capacitor is twice the size
that the range alone would need, which halves the relative noise power of
the stages and of the currents behind them. The control diode, the ``vpg``
leg's NMOS and its PMOS diode carry the flicker noise that all three stages
share, so each is a stack of three 0.3 um units in series, each unit 3.66 times
wider than a single device, with nine times its gate area. A stack keeps the
threshold of the stages' own 0.3 um devices, so the NMOS ratio moves only
from 1.30 to 1.35 between -40 and 125 °C, where a single 0.75 um diode
drifted a third against 0.3 um stages. The starving devices themselves stay
single and short. A longer starving device hangs its channel capacitance on
the stage's supply node, which then feeds each edge like a reservoir: with
all of them at 0.75 um the ring ran at twice its frequency at band 0 and the
DAC moved it by 7 % instead of 30 % (Design failures, "Jitter, the fourth
attempt").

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

The locked loop moves the DAC between two adjacent codes every reference
cycle, and the temperature drift walks that pair across 140 to 260 codes, so
the step between any two adjacent codes that the loop can dither across sets
the limit cycle and the peaking. Each of those steps switches exactly one
tracking cell, and its error is that cell's own mismatch.

A tracking cell is a ``pfet_01v8`` w=0.42 l=12 source on the line ``vbf`` with
a pair of minimum switches at l=0.3 into ``iout`` or the shared dump diode.
``vbf`` comes from a copy of one coarse unit mirrored into a diode of 32 cells,
so 32 cells match a coarse step by construction over process and temperature,
and a re-centring errs by mismatch alone. A coarse unit of 32 LSB is two
``pfet_01v8`` w=3.1 l=2.2 on ``vbt``, four times the area of the binary DAC's
unit, and coarse bit b is 2^b units behind one switch pair scaled with them.
Every source conducts all the time, into ``iout`` or into the dump diode, a
stack like the ring's control diode that sits near the control voltage, so a
code change moves no stored charge into ``ctl``. ``mult`` follows ``m`` on
every matched device, because the kit divides its threshold mismatch by the
square root of l, w and ``mult``. The DAC has 217 devices, 133 more than the
binary DAC it replaces.

The logic holds the integral code as the coarse code times 32 plus the
tracking code. A load places the tracking code in its middle half, 16 to 47.
When the tracking code leaves 8 to 56, the coarse code moves one step towards
it and the tracking code moves back by 32, which leaves the sum unchanged and
lands it 17 codes from the edge that would undo the move, more than the
largest coarse step error (Design failures, "Re-centring at the middle half's
edges"). A re-centring changes the current by the coarse step's own error
once per 32 codes of drift. Decks that need the DAC's current only at a held
code (the fits' band runs, the presets' counts) take it from kit-device
mirrors built from the DAC's own netlists (``benches/dac_mirror.py``); with a
copy of the output switch on each source the mirror reads within 1 ppm of the
DAC at codes 40 to 2047 (hand deck, tt, schematic).

The DAC bench sweeps the tracking part at coarse code 31 and every coarse code
at four tracking codes, and reads the error of every re-centring, up from
(c, 56) to (c + 1, 25) and down from (c + 1, 8) to (c, 39), as the current
step less one LSB. Its figures with the kit's
five fixed-seed mismatch samples (DAC bench of the ``.ci/run`` rehearsal on a
fresh clone of commit c77eef0, schematic, output held at 0.7 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB (nA)
     - Full scale (uA)
     - Largest tracking step (LSB)
     - Smallest tracking step (LSB)
     - Largest re-centring error (LSB)
   * - tt
     - 166.8 to 210.3
     - 334.0 to 436.4
     - 1.032
     - 0.970
     - 4.93
   * - slow
     - 131.7 to 164.6
     - 264.0 to 341.6
     - 1.030
     - 0.972
     - 4.63
   * - fast
     - 201.7 to 257.5
     - 403.2 to 534.6
     - 1.035
     - 0.967
     - 5.15

The rows hold the largest tracking step within 1.2 LSB and the smallest above
0.8 LSB over the five samples at every corner. Every off switch leaks well under
0.1 LSB: the current at code 0 is 2.1 nA at 125 °C, summed over all switches.
The binary DAC it replaces read a largest DNL of 5.4 to 44 LSB on the same five
samples at tt, four of them not monotonic (Design failures, "Binary integral
DAC at a mismatched carry").

A re-centring across the largest coarse carry (31 to 32) switches all six
coarse lines and 32 tracking cells on one edge. While the lines are skewed the
coarse code passes through 63 or 0, about ±1024 LSB. The DAC-and-ring deck
(``benches/dac_ring.sp``) steps the code across that carry with the lines
skewed by the flow's bounds and reads the ring's phase step against a
reference that holds the old frequency up to the event and the new one after
it. A tracking step reads under 0.3 ps at every corner. The re-centring reads
25.1, 19.3 and 24.8 ps at tt, slow and fast against the 10 ps of the row
``dac_recentre_phase`` (the same rehearsal, extracted ring, other blocks
schematic), because the coarse lines' own spread is 94.7 ps at the
slow Liberty corner and the phase step grows by about 0.2 ps for every ps of
it. The row stays open in ``signoff/pending``; it needs about 35 ps among the
coarse lines, or a unary coarse part. The same carry holds the samples'
largest coarse step error (sample 2), whose slow walk the model reads as a
divided-edge excursion of 66.6, 54.7 and 76.7 ps at tt, slow and fast (model
bench of the same rehearsal). Added at fast, the two would reach about
101 ps against the lock window's 100 ps (estimate, not simulated together).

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
     - bias, DAC and both tracking cells, DC sweeps of the tracking part and of every coarse code into 0.7 and 0.9 V, five fixed-seed mismatch samples
     - ``lsb_na``, ``fs_ua``, ``track_step_max_lsb``, ``track_step_min_lsb``, ``coarse_error_max_lsb``, ``coarse_error_carry_lsb``
   * - ``dac_ring`` (``benches/dac_ring.sp``)
     - bias, DAC, ring with the ring bench's loads at band 3; one tracking step at 1023 to 1024 and the re-centring across coarse 31 to 32 with the coarse lines leading, lagging and together, skewed by the flow's bounds
     - ``phase_track_abs_ps``, ``phase_recentre_abs_ps``
   * - ``ring`` of ``signoff/ring.toml`` (``benches/ring_alone.sp``)
     - the drawn ring alone on a resistor-referenced ``vbt`` and a full-scale DAC leg, band 0 at code 2047 and band 15 at code 0 (Ring sign-off bench)
     - ``f_high_ghz``, ``f_low_ghz``, ``ctl_v``, ``vbt_v``, ``ref_ua``, ``dac_fs_ua``

The temperature bench sets the temperature with ``option temp`` after every
``reset``, because ``reset`` restores the deck's own ``.temp``. Its log prints
the analysis temperature of every run.

Results
-------

Every figure below is from the drawn ring, extracted with capacitance only,
with the bench's other blocks as schematics, from ``signoff sim
signoff/mixlock.toml BENCH --corner CORNER`` runs on commit 9703dca. The temperature extremes of the ring
bench come from its crossing rows (``--at temp=-40,125`` with ``signoff sim``).

.. list-table:: Ring bench (extracted ring)
   :header-rows: 1

   * - Corner
     - Lowest band, code 0 (GHz)
     - Highest band, code 2047 (GHz)
     - Smallest overlap (%)
     - Largest band step (% of span)
   * - tt
     - 0.507
     - 1.781
     - 76.5
     - 28.2
   * - slow (125 °C)
     - 0.378
     - 1.456
     - 68.4
     - 33.1
   * - slow at -40 °C
     - 0.369
     - 1.413
     - 75.8
     - 31.1
   * - fast (-40 °C)
     - 0.684
     - 2.218
     - 79.8
     - 24.7
   * - fast at 125 °C
     - 0.651
     - 2.170
     - 74.2
     - 26.2

At tt the ring's gain is 1.12 MHz/uA near 1.20 GHz (band 3), half the ring's
before it was scaled, so one DAC LSB of about 198 nA moves the ring by about
0.22 MHz. The ``vbt`` current, read from the DAC's full
scale, is 0.79 of its tt value at the slow corner and 1.24 at the fast corner.
This spread sets how far the range reaches at the corners. The largest band
step, 33.1 % of the narrower band's span at slow and 125 °C, lies between
bands 0 and 1.

The band table at tt below comes from the same ring bench run at tt. The DAC span
runs from 0.28 GHz in band 15 to 0.51 GHz in band 0, and the control node sits
at 0.76 V at code 0 and 0.82 V at code 2047.

.. list-table:: Ring bench at tt by band (extracted ring)
   :header-rows: 1

   * - Band
     - Code 0 (GHz)
     - Code 2047 (GHz)
     - Mean of both codes (GHz)
   * - 0
     - 1.274
     - 1.781
     - 1.53
   * - 1
     - 1.158
     - 1.650
     - 1.40
   * - 2
     - 1.048
     - 1.518
     - 1.28
   * - 3
     - 0.971
     - 1.423
     - 1.20
   * - 4
     - 0.902
     - 1.333
     - 1.12
   * - 5
     - 0.843
     - 1.255
     - 1.05
   * - 6
     - 0.786
     - 1.179
     - 0.98
   * - 7
     - 0.742
     - 1.120
     - 0.93
   * - 8
     - 0.704
     - 1.065
     - 0.88
   * - 9
     - 0.667
     - 1.015
     - 0.84
   * - 10
     - 0.630
     - 0.962
     - 0.80
   * - 11
     - 0.601
     - 0.922
     - 0.76
   * - 12
     - 0.577
     - 0.885
     - 0.73
   * - 13
     - 0.552
     - 0.850
     - 0.70
   * - 14
     - 0.527
     - 0.814
     - 0.67
   * - 15
     - 0.507
     - 0.785
     - 0.65

.. list-table:: Temperature bench (extracted ring)
   :header-rows: 1

   * - Corner
     - ``hold_pct`` (%)
     - Band, calibrated cold / hot
     - Drift to -40 °C / to 125 °C (% of span)
   * - tt
     - 44.6
     - 3 / 3
     - 6.8 / -6.4
   * - slow
     - 23.7
     - 0 / 1
     - 18.7 / -16.3
   * - fast
     - 39.5
     - 8 / 7
     - -4.9 / 4.3

The count deck (``ring_settle`` at tt, band 3, code 800, extracted ring)
counted 0.025 MHz apart 20 ns after start and at 1.35 us. At a fixed
band and mid-code the ring moves by 2.4 % at tt, 5.6 % at slow and 2.0 % at fast
from -40 to 125 °C (``ring_drift``). The temperature, count and drift figures come from
the ``.ci/run`` rehearsal on commit 1cf6614. The stacked control diode's share
of the control current rises about 4 % more than a single device's from -40 to
125 °C, and the bias's temperature shares were not set again for it, so the
hold at slow fell from 43.1 to 23.7 % against the 10 % of the row.

Layout
------

The ring is the IP's one drawn block. ``layout/ring.tcl`` places the kit's
own generated devices in Magic at fixed coordinates and draws the wiring by
hand; ``make layout`` writes ``build/layout/ring.gds`` and ``make
layout-plot`` the picture below from it. The base mirror's unit count and the
band capacitor sizes are set at the top of the script. The cell is 45.67 by
61.03 um (2787.2 um²).

.. image:: plots/ring_layout.png
   :width: 60 %

The base current source runs along the top above the ``vdd`` rail, with the
stacked ``vpg`` diode beside it at the left. Below the rail the band buffers
sit at the left of the device rows, and the three stages stand side by side
with their starving devices and inverter in the PMOS and NMOS rows. Each
stage's four bands hang in a column below it, every band as two MIM units side
by side on one bottom plate, with the switches and hold devices in the strip
beside the plates, since no other metal3 may come within 1.34 um of a plate.
The control diode and the ``vpg`` leg fill one row under the capacitors. Each
stack of three 0.3 um units is drawn as one multi-finger device whose strips
run source, the two internal nodes and drain and back, so neighbouring units
share their diffusion. ``ctl`` and ``vpg`` climb the left edge to the rows that
feed the stages. The third stage is the mirror image of the first two, so the
track that closes the ring is no longer than the others. The stage nodes run
in metal4, each 13.1 um long (the two shorter ones carry a spur to that
length), and every stage node sees the same wiring. The substrate is tapped to
``vss`` alone, and one n-well holds every PMOS device.

.. list-table:: Wiring capacitance (extracted, capacitance only, ``signoff run signoff/ring.toml`` on commit 69c5a10)
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Note
   * - ``p1``, ``p2``, ``p3``
     - 21.07, 20.96, 20.95
     - 9.3 fF of each lies across its own band capacitors
   * - ``sp1``, ``sn1`` (each stage alike)
     - 14.5, 13.8
     - stage sources
   * - ``ctl``
     - 142.6
     - control node, with the stacks' gate line
   * - ``vpg``
     - 59.2
     - PMOS bias node
   * - whole cell
     - 605.8
     - signoff's ``ring.wiring_fF``

Before the ring was scaled for noise, at half its present device sizes, each
stage node carried 12.4 fF of wiring, 4.7 fF of it across the band capacitors.
At that size the drawn ring ran like the bare schematic with about 11 fF more on every
stage node. Against the bare schematic of the same sizes (development runs of
the ring bench's deck at each corner, no wire loads) the lowest band at code
0 ran at 0.89 of the schematic at tt, 0.91 at slow and 0.87 at fast, and the
highest band at full code at 0.76, 0.77 and 0.75. The stage starving devices
run at 6/5 of the control current to bring the top back above 1.2 GHz at slow
(Design failures, "Extracted ring below 1.2 GHz at slow and -40 °C"). The drawn ring's fixed capacitance also narrows the
band steps, which reached 47.6 % of the span at slow on the bare schematic.

``signoff/ring.toml`` signs the cell off as a drawn analog block: no error in
the kit's KLayout deck or in Magic's full rules, an LVS match of its 74
devices and 11 ports, and the extracted netlist that every bench holding the
ring simulates, the loop benches and the model's fits included. Its one
row, ``ring_range_high``, is judged on the ring's sign-off bench (Ring
sign-off bench below). Two planted faults are caught by LVS:
a missing via between a hold pair's island and its stage node
(``tests/faults/layout_hold_via_missing.patch``, rebuilt with ``make
layout``), and a hold device tied to the wrong stage in the schematic alone
(``tests/faults/ring_hold_wrong_stage.patch``).

Ring sign-off bench
-------------------

``signoff/ring.toml`` lists the drawn ring as its one cell, so
``ring_range_high`` is judged on the extracted ring with no schematic block
beside it. Its bench (``benches/ring_alone.sp``) drives the ring from kit
devices alone, as the IP does, and its currents follow the corner's resistor
and device spread. A bench source at a nominal current would read the ring
too fast at slow, where the resistors are high and the bias's current is
0.79 of its tt value.

.. list-table::
   :header-rows: 1

   * - Ring port
     - Driven by
   * - ``vbt``
     - two unit PMOS diodes, as in the bias, fed through a 1:1 NMOS mirror
       from a reference of (vdd - Vgs)/R on a 48 um ``res_high_po_0p35``, with
       the bias's 7.2 pF reservoir to vdd
   * - ``ctl``
     - the ring's 26 base units, plus 64 coarse DAC units (2048 LSB) on
       ``vbt``, each behind a DAC switch that a minimum inverter turns on for
       code 2047 and off for code 0
   * - ``band0`` to ``band3``
     - one minimum kit inverter each
   * - ``p1``
     - the output buffer's tap and its two drivers, with the buffer's sizes,
       junction areas and wire estimates
   * - ``p2``, ``p3``
     - the output buffer's dummy taps

Unlike the bias's current, the reference current follows the supply. Its
resistor is sized so that ``vbt`` at slow equals the bias's, because the top of
the range is closest to its limit there, and the NMOS diode's size sets how the
current moves between corners. At w = 3 um the bench's ``vbt`` lies 4.1 mV
above the bias's at tt and 1.2 mV above it at fast, so the bench's control
current is 2.4 % and 0.7 % below the IP's there and the bench reads the ring
slightly slow. The v2i at gain code 16 with both inputs at the same voltage
sinks only its offset, 0.17 to 0.30 uA, and gets no separate leg. At the same
``vbt`` the 2048 LSB leg is within 0.2 % of the DAC's full scale less that sink.
The bias's ``vbt`` and the v2i's current come from development runs of the ring
deck cut to band 0 at code 2047 (commit 9eacf11, extracted ring, the other
blocks as schematics). The corrector and the divider are left out, because
they reach the ring only through the tap's drivers.

The bench figures below come from ``signoff sim signoff/ring.toml ring
--corner CORNER`` on commit 99aa94b (extracted ring). The ring deck's
``f_high_ghz`` is from the ring bench of the ``.ci/run`` rehearsal on commit
b8df8eb (extracted ring, the other blocks as schematics), and its DAC full
scale from ``signoff sim signoff/mixlock.toml ring --corner CORNER`` on commit
99aa94b, which gave the same ``f_high_ghz``.

.. list-table:: Highest band at code 2047, ring sign-off bench against ring deck (extracted ring)
   :header-rows: 1

   * - Corner
     - Sign-off bench ``f_high_ghz`` (GHz)
     - Ring deck ``f_high_ghz`` (GHz)
     - Sign-off bench DAC leg (uA)
     - Ring deck ``dac_fs_ua`` (uA)
   * - tt
     - 1.659
     - 1.678
     - 197.2
     - 202.0
   * - slow
     - 1.372
     - 1.369
     - 159.7
     - 159.7
   * - fast
     - 2.082
     - 2.089
     - 247.8
     - 249.6

At slow, where the currents agree, the bench reads 0.2 % above the ring deck.
Most of that is the ring deck's coarser time step in band 0 at code 2047: the
ring deck's circuit at the bench's 10 ps step gave 1.371 GHz (development run
on commit 9eacf11, extracted ring).

The bench's lowest band at code 0 (``f_low_ghz``) reads 0.532, 0.415 and
0.714 GHz at tt, slow and fast in the same runs, against 0.544, 0.414 and
0.719 GHz in the ring deck. ``signoff run signoff/ring.toml`` on commit
99aa94b ends ``SIGNOFF PASS``, with ``ring_range_high`` met at every corner
(worst 1.372 GHz at slow). The bench runs at the corners' temperatures
only. The slow corner at -40 °C, where the ring deck reads 1.350 GHz, is
covered by the ring deck's crossing rows alone.
