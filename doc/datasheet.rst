Datasheet
=========

suksa-mixlock is a core-clock PLL for SKY130. It multiplies a 50 MHz
reference by N = 16, 20 or 24 and delivers 0.8, 1.0 or 1.2 GHz through its own
duty-cycle corrector into a 500 fF clock-spine input, from 1.8 V ± 5 % over
-40 to 125 °C. The loop has no charge pump. A Gilbert-cell mixer compares the
reference with the divided clock and settles at quadrature. Its output drives
a continuous proportional path (feedback amplifier with a twin-T null at
100 MHz, RC poles and a V-to-I converter with a 5-bit gain code) into the
control node of a three-stage current-starved ring with a four-bit MIM band.
In the integral path an integrate-and-dump and a clocked comparator step a
digital accumulator that drives a current DAC of 2048 LSB into the same node:
a coarse part in 32-LSB steps and 64 one-LSB tracking cells that every step
in lock switches one at a time.
After reset the logic calibrates the loop by counting the oscillator, closes
it and reports lock.

The IP comes as three views that the integrator joins. The analog top is the
subcircuit ``mixlock`` in ``circuits/mixlock.spice``, hand-written SPICE on
kit devices with ``res_high_po`` resistors, and its ring is drawn in Magic
(Oscillator document, section Layout). The integral DAC is placed beside it:
the subcircuit ``dac`` (``circuits/dac.spice``) and two ``dactrack`` cells
(``circuits/dactrack.spice``) on the top's ``ctl`` and ``vbt``, with their own
supply. The logic is the SystemVerilog module ``mixlock_ctrl`` in ``rtl/``,
which runs on the buffered reference.

Block diagram
-------------

::

    ref ─► refbuf ─┬──────────► mixer ─┬─► amp + twin-T + RC ─► v2i ─────┐ ifine
                   │              ▲    └─► intdump ─► comparator ──┐     │
                   │              │ div, div_b                cmp  │     ▼ ctl
                   │   div456 ◄── div2 ◄── div2 ◄── outbuf ◄── ring ◄── control current sum
                   │     ▲ nsel     │ cnt_clk         │          ▲ band[3:0]  ▲
                   ▼ refc│          ▼                 │          │            │
     logic: sequencer, counter, gain trim, accumulator, lock detect, registers ─── dac ◄── coarse, tracking lines
                                                      ▼
                                          dcc ─► clk_out (500 fF spine input)
     bias: vbn, vbp (beta multiplier) and vbt (temperature-compensated, ring and DAC)

Pins
----

.. list-table:: Pins of the IP
   :header-rows: 1
   :widths: 28 10 8 54

   * - Pin
     - View
     - Dir.
     - Function
   * - ``ref``
     - analog
     - in
     - 50 MHz reference, CMOS levels
   * - ``clk_out``
     - analog
     - out
     - corrected clock at the spine input, sized for a 500 fF load
   * - ``vdd_bias``, ``vdd_refbuf``, ``vdd_mixer``, ``vdd_amp``,
       ``vdd_v2i``, ``vdd_intdump``, ``vdd_comparator``,
       ``vdd_ring``, ``vdd_outbuf``, ``vdd_div2``, ``vdd_div456``, ``vdd_dcc``
     - analog
     - supply
     - one supply pin a block, all tied to the 1.8 V supply. They are kept
       apart so that the testbenches can read each block's current. The DAC's
       ``vdd`` is tied to the same supply.
   * - ``vbt``
     - analog
     - out
     - the bias line that the DAC's units mirror, to the ``vbt`` of ``dac``
   * - ``vss``
     - analog
     - supply
     - ground and substrate
   * - ``rst_n``
     - logic
     - in
     - asynchronous reset, active low, released on ``clk``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``
     - logic
     - in
     - register port, APB timing without wait states, on ``clk``
   * - ``prdata[15:0]``
     - logic
     - out
     - read data, valid in the access cycle
   * - ``locked``, ``cal_fail``
     - logic
     - out
     - lock and calibration failure, as in the status register

The analog top and the logic are joined as follows. The v2i output ``ifine``
and the ring's control node ``ctl`` are separate pins of the analog top for
the same reason as the supplies, and must be joined outside it, where the
DAC's ``iout`` joins them. The DAC's ``iout``, ``dump`` and ``vbf`` are shared
by ``dac`` and both ``dactrack`` cells.

.. list-table:: Connections between the analog top and the logic
   :header-rows: 1
   :widths: 26 22 52

   * - Analog top
     - Logic
     - Function
   * - ``refc`` (out)
     - ``clk``
     - buffered reference, the logic's clock
   * - ``refo`` (out)
     -
     - the mixer's reference, for the testbenches' phase reads, left unloaded
   * - ``cmp`` (out)
     - ``cmp``
     - comparator decision, 1 when the divided clock lags quadrature
   * - ``cnt_clk`` (out)
     - ``cnt_clk``
     - VCO/4 for the frequency counter
   * - ``band0`` to ``band3``
     - ``band[3:0]``
     - ring band, 0 is the fastest
   * - ``c0`` to ``c5``, ``cb0`` to ``cb5`` of ``dac``
     - ``dac_coarse[5:0]``, ``dac_coarse_b[5:0]``
     - integral DAC coarse code in 32-LSB steps and its complement, a higher code raises the frequency
   * - ``t0`` to ``t31``, ``tb0`` to ``tb31`` of each ``dactrack``
     - ``dac_track[63:0]``, ``dac_track_b[63:0]``
     - integral DAC tracking cells, a thermometer code and its complement (cells 0 to 31 in the first ``dactrack``)
   * - ``gain0`` to ``gain4``
     - ``gain[4:0]``
     - v2i gain code, about 7 % of transconductance a code
   * - ``nsel0``, ``nsel1``
     - ``nsel[1:0]``
     - 0, 1 and 2 divide by 16, 20 and 24 in all
   * - ``mute``
     - ``mute``
     - holds the mixer quad during calibration
   * - ``trim_p``, ``trim_m``
     - ``trim_test[0]``, ``trim_test[1]``
     - fixed equivalent phase error for the gain trim
   * - ``ifine``, ``ctl``
     -
     - joined to each other

Register map
------------

Every register is 16 bits wide on the APB-style port. A write takes a setup
cycle and an access cycle and takes effect on the rising ``clk`` edge that ends
the access cycle. Bits not listed, and addresses 9 to 15, read as 0 and ignore
writes. The Logic document, section Registers, gives the timing in full.

.. list-table:: Registers
   :header-rows: 1
   :widths: 8 10 9 8 8 57

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Function
   * - 0x0
     - control
     - 0
     - RW
     - 0
     - track: 1 enters the track state with the band, dac and gain registers
       and stops any calibration, 0 leaves it
   * - 0x0
     - control
     - 1
     - W
     - 0
     - calibrate: 1 restarts calibration from start-up when bit 0 is written
       0 in the same write, reads 0
   * - 0x0
     - control
     - 2
     - RW
     - 1
     - fine_step: last accumulator step, 0 for 1/8 LSB and 1 for 1/64 LSB
   * - 0x1
     - band
     - 3:0
     - RW
     - 0
     - band code for the track state
   * - 0x2
     - dac
     - 10:0
     - RW
     - 1024
     - DAC code for the track state
   * - 0x3
     - gain
     - 4:0
     - RW
     - 16
     - gain code for the track state
   * - 0x4
     - nsel
     - 1:0
     - RW
     - 2
     - divider ratio, read when band search starts (a write of 3 is ignored)
   * - 0x5
     - status
     - 0
     - RO
     - 0
     - locked
   * - 0x5
     - status
     - 1
     - RO
     - 0
     - cal_fail
   * - 0x5
     - status
     - 2
     - RO
     - 0
     - busy, in states 1 to 12
   * - 0x5
     - status
     - 3
     - RO
     - 0
     - lost: loss of lock seen since the last write of control with bit 0 or
       bit 1 set
   * - 0x5
     - status
     - 7:4
     - RO
     - 0
     - sequencer state
   * - 0x6
     - code
     - 10:0
     - RO
     -
     - DAC code as driven on ``dac``
   * - 0x7
     - result
     - 3:0, 8:4
     - RO
     - 0
     - band and gain chosen by the last calibration
   * - 0x8
     - count
     - 12:0
     - RO
     - 0
     - last finished frequency count

A write to control always sets fine_step from its bit 2. To restart
calibration and keep the 1/64 LSB step, write 0x0006, and to enter the track
state write 0x0005. Every row is judged with fine_step set, because the
model's jitter peaking with the 1/8 LSB step exceeds the specification's
1.5 dB (Loop model document, section Model bench).

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V on every supply pin
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 50 MHz. The testbenches feed 50 % duty with 100 ps edges behind
       50 ohm, and the duty and edge range that the IP tolerates has not been
       measured.
   * - Output
     - 0.8, 1.0 or 1.2 GHz at nsel 0, 1 or 2 (2 after reset)
   * - Load on ``clk_out``
     - the 500 fF spine input

Rows are judged at the three corners below, or at tt alone where the
specification gives a typical figure. The crossing rows hold the ring's range,
the bias and the v2i also at both ends of the temperature range.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.71 V
     - 125 °C, and -40 °C in the crossing rows
     - high
   * - fast
     - ff
     - 1.89 V
     - -40 °C, and 125 °C in the crossing rows
     - low

Calibration and lock
--------------------

After reset the logic calibrates without any register access. It leaves
reset on the second rising ``clk`` edge after ``rst_n`` rises, spends one
cycle in idle and runs the steps below with the mixer muted. Every count
compares the oscillator, divided by four, with the target N·W/4 over a window
of W reference cycles. The step lengths below are fixed by the logic (Logic
document, section Calibration sequence, read from RTL simulation in Icarus
with its testbench's behavioural ring).

.. list-table:: Calibration steps
   :header-rows: 1
   :widths: 18 10 46 12 14

   * - Step
     - States
     - Action
     - Cycles
     - Time
   * - start-up
     - 1
     - bias and ring settle, muted
     - 64
     - 1.28 us
   * - band search
     - 2, 3
     - binary search from band 8 at DAC code 1024 in four counts of 32
       cycles, then a count of the neighbouring band, and the band nearer the
       target is kept
     - 210
     - 4.20 us
   * - DAC preset
     - 4 to 6
     - counts at codes 512 and 1536 over 128 cycles, interpolated to the
       target
     - 301
     - 6.02 us
   * - gain trim
     - 7 to 9
     - counts with ``trim_test`` plus and minus over 256 cycles, whose
       difference gives the gain code
     - 564
     - 11.28 us
   * - final counts
     - 10, 11
     - two counts of 256 cycles at the new gain, each followed by a
       correction of the DAC code
     - 582
     - 11.64 us
   * - close
     - 12
     - accumulator loaded with the corrected code, loop unmuted
     - 1
     - 0.02 us
   * - lock
     - 13
     - 64-cycle counts back to back, and ``locked`` rises at the first count
       within one of the target
     - 74 to the first lock
     - 1.48 us

The loop closes 1722 reference cycles (34.44 us) after calibration starts.
The cold-start row holds
the time until the divided edge stays within 100 ps of its final phase, which
the model bench measures with the logic's RTL in Icarus closed around the
model fitted at each corner. Its figures are in the table of Results below.

.. figure:: plots/cold_start_tt.png

   Cold start at N = 24 around the model fitted at tt, from the model bench of
   the .ci/run rehearsal on commit 1cf6614 (model fitted to block benches with
   the ring extracted and the other blocks as schematics). The steps are read
   from the status register's state field. The final phase is the mean
   divided-edge error over the last 100 cycles of the run, as the cold-start
   row defines it.

If no band brings the target within the DAC span, ``cal_fail`` is set and the
sequencer stops in state 14, muted, with the codes of its last count held. The
result register keeps the previous calibration. Once locked, loss of lock is
declared when the accumulator sits at either end of its range or when two
64-cycle counts in a row miss the target by more than two. Loss of lock
clears ``locked`` and sets status bit lost, and the logic never restarts
calibration by itself. A later count within one sets ``locked`` again. To
change the ratio, write nsel and then restart calibration.

In the track state the loop runs closed on the band, dac and gain registers,
with no calibration, and the lock detector runs as after a calibration.
Writing 0 to the track bit mutes the loop, restores the dac register's code
and waits in idle until calibrate is written.

Oscillator range
----------------

The ring covers the three output frequencies with its 16 bands and the
integral DAC at every corner. Band 0 is the fastest. The calibration picks the
band whose DAC mid-code lies nearest the target, so the DAC is left room for
temperature drift after calibration (row ``temperature_hold``).

.. figure:: plots/ring_tuning.png

   Ring frequency against integral DAC code for every band at tt, slow and
   fast, from the ring fits of the model bench in the .ci/run rehearsal on
   commit 1cf6614 (extracted ring, other blocks schematic). Dots are the three
   fitted codes of each band and lines the model's parabola through them.
   Crosses mark the codes at which the logic's cold start around the model
   closed the loop at N = 16, 20 and 24.

.. figure:: plots/ring_layout.png
   :width: 60 %

   The drawn ring, 45.67 by 61.03 um, pictured from its GDS
   (Oscillator document, section Layout).

Loop response and noise
-----------------------

The closed-loop bandwidth is trimmed to 3 MHz at every corner, band and N by
the gain trim. The transistor loop is judged by two runs that the
specification allows in place of the whole loop on transistors where that
takes over 30 minutes a corner (Loop benches document, sections Settling run
and Transistor run). The settling run has the analog top on transistors with
the oscillator and dividers behavioural and fitted at the corner. The
transistor run has the whole top on transistors with the extracted ring,
started 0.5 ns from the settling run's lock point, and gives the spur and
power rows.

At 0.8 and 1.0 GHz the whole loop on transistors, with the drawn ring, ran at
tt from presets found by counts on the same corner's blocks (``make
whole-loop-ratios`` on commit c15ab7d, ring extracted, other blocks
schematic; Loop benches document, section Results of the whole loop):

========================== ================= =================
Figure                     N = 16, 0.8 GHz   N = 20, 1.0 GHz
========================== ================= =================
settled within 50 ps       320 ns            320 ns
lock error                 3.7 ps            4.9 ps
share of up decisions      50 %              40 %
spur at 50 / 100 MHz       -67.2 / -63.8 dBc -68.6 / -62.2 dBc
power                      5.00 mW           5.50 mW
========================== ================= =================

Every loop and spur figure is read on an ideal supply. The top runs from one
ideal source through zero-volt ammeters with ground at node 0, so no current
drawn in step with the reference (the integrate-and-dump's reset, the
reference buffer's edges and the logic's flip-flops, which are not in the
simulation) reaches the ring through a shared supply or ground. The ring
tunes at about 1.1 GHz per volt of its supply, so 2.9 mV of 50 MHz ripple on
it alone would give a 50 MHz spur of -30 dBc. The spur rows therefore hold for
a ring supply that is clean at the reference frequency and its harmonics. The
ring, its control mirror and the DAC are planned on a regulated rail of their
own, and the spur rows will be read again with a package and grid model,
on-chip decoupling and the logic's clock current in the loop bench once that
regulator is built (Design review, DR-43).

The loop's phase reads from the reference buffer's output ``refo``. The model
counts its phase from the ``ref`` pin, so its cold start settles later of
quadrature by about the buffer's delay (Loop model document, section Plant).

.. figure:: plots/lock_transient_tt.png

   Lock transient of the settling run at tt, from the .ci/run rehearsal on
   commit 1cf6614 (analog top on transistors with the ring extracted, other
   blocks schematic, oscillator and dividers behavioural).

Random jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model combines the ring's simulated
impulse sensitivity and the ``.noise`` of the detector, v2i, DAC and control
node at their bias points with the loop's transfer, and adds the integral
limit cycle of a noiseless model run (Loop model document, section Model
bench).

.. list-table:: Jitter budget at 1.2 GHz, 10 kHz to 25 MHz (estimate)
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Source
     - tt (ps)
     - slow (ps)
     - fast (ps)
     - Lever
   * - ring stages' own devices
     - 4.66
     - 4.46
     - 4.62
     - devices and band twice as wide
   * - control node (control diode, ``vpg`` leg, base current, ``vbt`` line)
     - 3.89
     - 3.69
     - 4.46
     - stacks of nine times the gate area, twice the current
   * - mixer, level shift and amplifier
     - 3.64
     - 2.41
     - 5.42
     - none in this release
   * - v2i
     - 1.21
     - 1.35
     - 1.04
     - twice the current
   * - integral DAC
     - 0.95
     - 0.93
     - 1.05
     - twice the current
   * - integral limit cycle
     - 1.14
     - 1.69
     - 1.12
     - last step of 1/64 LSB
   * - reference floor
     - 0.29
     - 0.29
     - 0.28
     -
   * - total, root sum of squares
     - 7.34
     - 6.70
     - 8.61
     - limit 12, stretch 9

The budget is the model bench's at each corner in the .ci/run rehearsal on
commit 1cf6614 (model fitted to block benches with the ring extracted). The
detector's share is read with the mixer held in one switch state, so the
whole tail current and the bias's noise on it land in one load, which
probably overstates it in lock (Design failures, "The doubled mixer tail,
not kept").

.. figure:: plots/noise_by_source_tt.png

   Output phase noise by source at 1.2 GHz, estimate of the model bench at
   tt in the .ci/run rehearsal on commit 1cf6614 (model fitted to block
   benches with the ring extracted).

Power
-----

The power row of the specification counts the loop run, which holds the
analog top and the corrector with its 500 fF spine load but not the logic.
The IP's power in lock at 1.2 GHz and tt is that run plus the logic.

.. list-table:: Power in lock at 1.2 GHz, tt, 1.8 V
   :header-rows: 1
   :widths: 34 12 54

   * - Part
     - Power
     - Run
   * - analog loop, without the corrector
     - 5.25 mW
     - loop bench, transistor run, ring extracted and other blocks
       schematic: 7.80 mW less the corrector's share
   * - duty-cycle corrector driving 500 fF
     - 2.55 mW
     - the same run, 1416 uA on the corrector's supply pin at 1.8 V
   * - logic
     - 1.31 mW
     - flow bench, routed netlist with its extracted parasitics and its
       simulated activity over 1000 cycles of lock, the larger of the two
       Liberty corners scaled to 1.8 V
   * - IP
     - 9.11 mW
     - the sum, against the specification's 16 mW for the loop run and the
       15 mW that leave 1 mW for the ring's regulator and the DAC's registers

All three runs are from the .ci/run rehearsal on commit 1cf6614. The ring
draws 1443 uA and the DAC 411 uA, twice their current before the noise work.
The logic's calibration registers run on a gated clock that stops in lock.
During the 36 us of calibration after a reset or a calibrate write the logic
draws 1.90 mW (Logic document, section Power from activity). The loop run
read 6.64 mW at slow and 9.34 mW at fast.

Results
-------

The tables below hold every row of the sign-off, the specification's locked
limits first, from the .ci/run rehearsal on commit 1cf6614. Each figure is the
one signoff recorded for that corner. Where a row runs at several points of a
corner (temperature extremes, input duty and frequency, mismatch samples) the
cell lists them or gives their range. The margin is the distance from the
worst figure to the nearer limit, negative where the row misses, with its
share of the limit for rows in linear units. The source names the bench and
what it simulated, read from the netlist of each run. Extracted means the drawn
ring's netlist extracted with capacitance only, model means the loop model
fitted at that corner to block benches that hold the extracted ring, and the
settling run's oscillator and dividers are behavioural. Stretch rows are
printed and gate nothing. A row that did not run says so, with its reason from
the sign-off's pending list.

.. include:: datasheet_rows.rst

Open items
----------

The sign-off's pending list holds every row not yet met and every part not
yet built, each with its reason, and no release is cut while one stands. In
the run tabled above every binding row of the specification is met, the
integrated jitter included (7.3, 6.7, 8.6 ps at tt, slow and fast, model
estimate). The supply-ripple stretch row misses by far, because the ring has
no supply regulator yet. The model and the loop have not run at the crossing
corners, the reference input's duty and edge range is not measured, and the
block benches have not been rerun at the crossings since the ring and its
neighbours were scaled for noise. A supply dip that ends above the bias's
trip level, about 1.25 to 1.4 V, leaves the ring off frequency if calibration
starts again then, and the timer reset from the logic that would cover it is
not built. The whole transistor loop found its presets at the three corners
on this release but ran out of memory in its loop runs, so it has no figures
yet (Loop benches document, section Results of the whole loop), and the
bias's temperature shares were not set again for the stacked control diode.
