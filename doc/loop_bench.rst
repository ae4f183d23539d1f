Loop bench
==========

The specification asks for the closed loop, every analog block as
transistors, to reach and hold lock in ngspice at each corner, and lets two
runs serve in its place where that would take over 30 minutes a corner. The
whole transistor loop took 36 to 43 minutes a corner in the sign-off run of the
last release with ngspice's device bypass on, and bypass had to go (see the
design failures: it made the bias wander and the locked loop ring by about
80 ps at slow), which makes every run about 1.7 times dearer. So the sign-off's
loop bench (``python3 -m benches.loop``, bench ``loop`` in
``signoff/mixlock.toml``) runs the two runs, and the whole transistor loop is a
make target whose results are recorded below (Whole transistor loop).

Every figure the loop bench prints is followed by a comment line that names
the run that made it.

Both loop benches hold one ratio for the run, given by ``--ndiv`` (16, 20 or
24, and 24 when it is not given) and printed as ``ndiv``. It is passed to the
presets, the behavioural oscillator, the count check and the model
comparison, and selects the divider's nsel code. The runs of the closed loop
that both benches make (the closing-phase run, the loop run with the logic in
co-simulation, the transistor run that places its own closing edge, the lock
window and the model comparison) are one module, ``benches/closed_loop.py``.

Reference input
---------------

Every run of the loop drives the reference pin from one definition, the
``Reference`` dataclass in ``benches/deck.py``: the settling run, the
transistor run, the whole-loop bench, the last counts and the fit decks that
run the reference. The PWL source of a run and the transistor run's closing
pulse are both written from it, and the closing helper supplies only the time
of the closing edge, so a change of duty or edge time reaches every run. Edge
times are the middle of each ramp.

=================== ============ ===========================================
Parameter           Value        Meaning
=================== ============ ===========================================
``duty``            50 %         high time from the middle of a rising ramp
                                 to the middle of the next falling ramp, as a
                                 share of the period
``edge``            100 ps       whole ramp from 0 V to the supply
``impedance``       50 ohm       series resistor between the source and the
                                 ``ref`` pin
=================== ============ ===========================================

The period is the reference's 20 ns (``TREF``), which every run shares.

A definition whose high time does not leave room for both ramps in the
period, or whose impedance is not positive, is refused. The tests run both
runs' reference lines alone in ngspice, with this definition and with 40 %
duty and 200 ps edges, and find every rising and falling edge within 0.5 ps
of its time and the 10 to 90 % ramp at 0.8 of the edge time.

Presets
-------

1. The loop model is fitted to the corner's block benches
   (``benches.fits.fit_corner``, six simulations at a time) in the run
   folder's ``fit`` folder. The impulse-sensitivity and noise runs are left
   out, because nothing in this bench reads noise, so the fit file has no
   noise section. The fit's runs give way (niceness 5) to the starting state's
   run beside them and to the transistor runs, which set the loop bench's
   longest path.
2. The calibration logic runs from reset around that model in Icarus (the
   logic bench's cold start, seed 1, with the plant noiseless) at the bench's
   N, and the band, DAC and gain codes at which it closes the loop are taken.
   A calibration that fails or does not lock fails the bench.
3. One operating point of the muted transistor top at band 8 and mid-codes,
   found beside the fit, gives the control node's voltage and the transistor
   run's starting state. At fast, source stepping fails and ngspice's own
   transient fallback, cut to 10 ns, gives a state that is refused, so a
   power-up run of 0.6 us stands in for it, as in the whole-loop bench.
   The control node's voltage is therefore the one at mid-code, not at the
   presets; the settling run holds it there for its last count and its run
   alike.
4. A last count, as the logic's own last count after the gain trim (DR-16),
   runs on the muted top of the settling run with the reference running and
   reads the oscillator's frequency from its excess phase between 120 and
   280 ns; the DAC code is corrected by the residual over the fitted LSB.
   The model behind step 2 misses what this count sees: at slow the muted
   mixer of the fit reads +15.6 mV, the muted mixer in the top -1.2 mV, which
   moves the v2i by about 1.5 uA and the ring by about 3 MHz (development
   run, schematic).

Settling run
------------

The analog top on transistors (bias, reference buffer, mixer, amplifier, v2i,
intdump, comparator, DAC) with the logic in co-simulation, and the
oscillator and dividers behavioural (``benches/behavioural.py``): the ring's
control node is held at its voltage from step 3 through a 1 ohm sense
resistor, the frequency follows the current into it by the quadratic through
the fitted band's three DAC points, lags by the fitted control pole, and is
integrated into an excess phase against 24 times the reference; the divided
clock and its complement are tanh-edged square waves of that phase. The run
is the whole loop's: a short run finds the divided edge at the closing edge,
the reference is moved so that the loop closes 1 ns from quadrature, and the
run gives 0.8 us to settle, the 20-cycle lock window, a 1 ns reference step
and 30 cycles after it, with time steps of at most 50 ps. The spurs come
from the oscillator's edges, found where its phase passes whole cycles.

Transistor run
--------------

The whole top on transistors, started in lock. Its errors are taken from the
lock point that the settling run found (``quadrature_offset_ps``, the mean
divided-edge offset from quadrature over its lock window), not from
quadrature, because the lock point moves with the reference's duty and the
detector's offsets. The run starts from the operating point of step 3 (uic)
beside the settling run and places its own closing edge. The reference's
edges before the closing edge come from a PWL source, and a pulse source in
series, held low, carries the closing edge and every edge after it. Both
sources take their shape from the reference definition (Reference input
below). The cosimulated logic drives the preset codes from time zero, so the
ring's phase before the closing edge does not depend on the reference's
timing. ngspice pauses the run just after the last PWL edge has fallen and
writes the divided clock's edges so far. A helper (``benches/closing.py``),
run by ngspice's ``shell`` command, waits until the settling run has written
its lock point, extrapolates the divided clock's next edges from its last four
periods, and writes the time of the closing edge (the middle of its ramp) that
puts the divided edge 0.5 ns early of the lock point. The closing edge moves
by -0.4 to 0.6 of a period from its nominal time, so it always comes after the
pause, and the deck refuses a reference whose last PWL edge would fall after
the earliest closing edge. ngspice loads the time, starts the pulse source's
ramp half an edge time before it and resumes. A settling run that fails leaves
a marker that the helper reads, and the paused run then stops with an error.
The run stops 18.75 reference cycles after the latest closing edge. It shows

* the count: every divided period holds N rising edges of the divider's
  input clock;
* a correction of the right sign: five cycles after closing the phase error
  from the lock point is under three quarters of its value at closing (the
  proportional path), and the DAC code has moved with the error's sign (the
  divided clock early of the lock point, so the oscillator fast, and the code
  falls: the integral path);
* the reference spurs at 50 and 100 MHz, from the rising edges of the spine
  clock (``clk_out`` with its 500 fF load) over the 13 reference cycles that
  start a quarter cycle after the correction check, read with Hann weights
  (Measurement code, Reference spur), so that what is left of the 0.5 ns
  start error stays out of the tones;
* the supply current of every block over the same 13 cycles, from the saved
  supply currents, and the power.

A wrong count or a wrong correction fails the bench after the figures are
printed. The transistor run is the one run with the real oscillator, dividers
and their supply and substrate paths, so its spurs are the figures of the
spur rows. The settling run's spurs, from its behavioural oscillator, are
printed beside them as ``settling_spur_50_dbc`` and
``settling_spur_100_dbc``.

=============================== ==========================================
Figure                          Run
=============================== ==========================================
preset_band, logic_dac,         the logic's calibration around the model
preset_gain
counted_f_ghz, preset_dac       the last count on the settling run's top
lock_error_ps,                  settling run
quadrature_offset_ps,
settle_ns, up_share_pct,
dac_mean, preset_error_mhz,
step_error_pct,
settling_spur_50_dbc,
settling_spur_100_dbc
lock_point_ps,                  transistor run
transistor_count_min/max,
transistor_error_ratio,
transistor_code_move_lsb,
spur_50_dbc, spur_100_dbc,
i_BLOCK_ua, power_mw
=============================== ==========================================

``step_error_pct`` compares the model fitted at the corner with the
settling run's response to the 1 ns step (Model agreement below); its ring
and dividers are the fitted ones, so the figure tests the detector, the
proportional and the integral paths on transistors against the model.

Length of the transistor run
----------------------------

The transistor run is the loop bench's longest simulation, and its span is
set by its rows. The loop closes on the twelfth reference edge, once the
logic has written its presets through the register port, and the closing
helper needs four divided periods before the pause, so the run pauses about
0.23 us in. That part runs beside the settling run, which ended 16 and 12 s
after the pause in the two runs below, so a shorter start would not move the
bench's end. After the closing edge the run holds the five correction cycles
and then the spur window, which sets its length. The time step (at most
16 ps, 50 points a cycle at 1.2 GHz) stays, because a 25 ps step moved the
ring by 0.13 % in the count-settling deck, and device bypass stays off,
because it made the bias wander (see the design failures).

The spur window was 16 reference cycles and is now 13. The loop is still
settling from its 0.5 ns closing error during the window: on the run at tt
below, the phase error from the lock point goes from -177 ps five cycles
after closing through +38 ps and back to +13 ps, while the DAC code walks
11 LSB down after closing and then 7 up. The tones ride on that settling, so a shorter window reads a
different part of it rather than a coarser spectrum. Windows that start at
the same place read, on the waveform of the run before the change:

====== ============== =============== ==========
Cycles 50 MHz (dBc)   100 MHz (dBc)   Power (mW)
====== ============== =============== ==========
16     -59.71         -61.11          5.9683
14     -59.47         -61.50          5.9668
13     -59.53         -61.93          5.9661
12     -59.77         -62.59          5.9651
10     -60.87         -64.64          5.9629
8      -65.86         -65.83          5.9596
====== ============== =============== ==========

Thirteen cycles is the shortest window that reads both spurs within 1 dB of
the 16-cycle window. At this level the figure is good to about 1.5 dB in any
case, because windows of 12 cycles at the five starts inside the 16 read
-58.4 to -59.9 dBc at 50 MHz and -59.6 to -62.6 dBc at 100 MHz, 30 dB below
the specification's limit. On a test signal with tones of known size under a
175 ps error that decays with a 95 ns time constant, as at the window's start,
the 13-cycle window reads tones of -40 and -60 dBc within 0.2 and 0.3 dB, and
a 100 MHz tone alone leaves the 50 MHz reading below -70 dBc. The power is
read over the same window.

KLU, ngspice's other linear solver, ran a 100 ns piece of the transistor deck
about a fifth faster than the default Sparse solver, once the supply's
``.ic`` line was left out (KLU cannot add the matrix element that it needs).
In the loop bench at tt, however, the divided edges had drifted by up to
0.25 ps by the pause, which moved the closing error by 1.1 ps and the 50 MHz
spur from -59.53 to -61.28 dBc, and the bench was no faster on the shared
machine, so the run keeps the Sparse solver.

Both runs below are ``signoff sim signoff/mixlock.toml loop --corner tt``,
with the ring extracted (capacitance only) and the other blocks
schematic, on commit e623dfc before the change and commit a3f2c76 after it.
The machine was shared with other simulations, and the part of the
transistor run before the pause, which is the same computation in both,
took 109 s in the first and 145 s in the second. The number of time points
is the measure that does not depend on the load.

================================ ============== ==============
Figure                           Before         After
================================ ============== ==============
transistor run, simulated        0.687 us       0.627 us
transistor run, time points      54,260         49,446
time points after the pause      36,474         31,660
transistor run, before the pause 109 s          145 s
transistor run, waiting          16 s           12 s
transistor run, after the pause  222 s          220 s
fit                              241 s          171 s
loop bench (``wall_s``)          607 s          568 s
``signoff sim``, whole           10.1 min       9.5 min
transistor_start_error_ps        -501.39        -501.39
transistor_count_min/max         24 / 24        24 / 24
transistor_error_ratio           0.3501         0.3501
transistor_code_move_lsb         -6             -6
spur_50_dbc                      -59.71         -59.53
spur_100_dbc                     -61.11         -61.93
power_mw                         5.9683         5.9661
================================ ============== ==============

Every figure of the presets and the settling run was the same in both runs:
band 3, logic DAC 931, gain 13, counted 1.196880 GHz, preset DAC 946, lock
error 4.64 ps, lock point -1.63 ps, settled in 360 ns, 45 % up decisions,
preset error 0.34 MHz, model step error 3.10 %, and settling-run spurs of
-68.21 and -63.06 dBc. The transistor run's edges before the pause were
identical to the last digit, and its spur and power figures after the change
equal the 13-cycle row above, read on the waveform of the run before it.
The block currents over the shorter window moved by at most 0.21 %
(``i_div456_ua``, 12.79 and 12.76 uA), the corrector's by 0.07 % (1415.5 and
1414.5 uA).

Whole transistor loop
=====================

The whole-loop bench (``python3 -m benches.whole_loop``, bench ``whole_loop``
in ``benches/whole_loop.toml``, ``make whole-loop``) closes the whole
transistor loop at one corner with the logic in Verilator co-simulation. It is
a command bench: signoff runs it once per corner with the corner's models and
cells, and it writes and runs its own ngspice decks in the run folder. Its
decks, like the loop bench's, run without device bypass. It finds presets on the corner's own
blocks, closes the loop with a 1 ns start error, reads lock over 20 reference
cycles and then records 30 cycles after a 1 ns reference phase step.

The analog top's port list is read from the ``.subckt mixlock`` line in
``circuits/mixlock.spice``. The width of every code bus (band, dac, gain,
nsel) and the supply pins whose currents are reported follow from it, and the
widths of the co-simulation wrapper's stimulus and response vectors in
``rtl/mixlock_cosim.sv`` are checked against it before any loop deck is
written. Blocks instanced on their own in a bench deck are connected by port
name from their ``.subckt`` lines.

Presets
-------

The presets come from the corner's blocks, counted the way the calibration
counts them. A frequency count runs the whole analog top open loop with the
mixer muted, the reference running from 5 ns and the codes held by sources.
The frequency is read from a whole number of periods of the VCO/4 clock.
Every count, the phase run and the loop run start with ``uic`` from one
operating point of the muted top at band 8 and mid-codes, found once per
corner, with one ring node pulled low to start the ring. An operating point
of its own for each deck is avoided because at some codes (gain 8 with
trim_p at tt, the fast corner's presets) ngspice falls back to its
pseudo-transient method, which ran for more than 10 minutes. When even the
one operating point takes more than 3 minutes, a power-up run (supply ramped
from 0 V in 20 ns, a current kick into the ring at 30 ns, 0.6 us in all)
stands in for it and its last time point is used.

1. Band: counts at band 0 and band 8, at DAC mid-code, predict the band,
   since the ring's period is nearly linear in the band code. Counts of that
   band and the next then bracket the target (1.2 GHz at N = 24), moving one
   band at a time if they do not, and the band of the two nearest the target
   is kept.
2. DAC: counts a quarter of the DAC span either side of mid-code give the LSB
   and, by linear interpolation, a first code.
3. Gain: the detector gain Kpd and the trim step as a phase come from the
   mixer with the real refbuf, amplifier and intdump loads, at a
   divided-clock phase of 0.3 rad either side of quadrature and with trim_p
   set. Counts with trim_p and trim_m at gain codes 8 and 24 give the trim
   step at two codes. The v2i's gain is exponential in its code, so the
   logarithm of the step is interpolated, and the code is chosen for a step of
   2 x trim x N x 2.2 MHz, which is a 2.2 MHz crossover.
4. A last count at the chosen gain code and one correction of the DAC code by
   the residual over the measured LSB.

=========== =========== ============= ==========================================
Count       Starts at   VCO/4 periods Use
=========== =========== ============= ==========================================
band        20 ns       6             choice of band
DAC         20 ns       24            difference of two codes
trim        120 ns      24            difference of trim_p and trim_m
last        120 ns      2 x 24        absolute, sets the preset
=========== =========== ============= ==========================================

The start of the reference moves the proportional path, and with it the ring,
by a few MHz over the first 100 ns, which a difference of two counts taken at
the same time cancels. The trim counts wait for it because the trim itself
settles through the amplifier's poles. The last count is used alone, so it
waits as well, and it spans 8 reference periods at the target because
windows of 40 ns scatter by about 2 MHz on the ring with held band plates.
It is read as two halves, and their difference is printed as
``count_drift_mhz``. The duty-cycle corrector's integrator is still slewing
during the counts but does not move the ring measurably (see Settling of the
counts below).

Run
---

The logic is loaded with the presets through its register port after reset
and enters the track state on the twelfth reference edge, which closes the
loop. A short run first finds the divided edge at that closing edge. It runs
side by side with the last count, at the first DAC code, and its divided edge
is then moved by the ratio of the two codes' frequencies. The reference is
then shifted so that the closing edge lies 1 ns late of
quadrature, that is the divided clock leads by 1 ns. The loop run then gives
the loop up to 160 cycles to settle, room for a 20-cycle lock window and 20
cycles more to judge it, a 1 ns reference phase step 200.5 cycles after the
closing edge and 30 cycles of step response, about 4.9 us of transient in all.
Time steps are at most 16 ps, 50 a cycle at 1.2 GHz.

Lock window
-----------

The lock window opens once the integral path has settled, as judged by the
comparator's decisions, which the run saves at every falling reference edge
from the closing edge on. It opens at the first cycle, 40 cycles (0.8 us)
after the closing edge or later, at which the 20-cycle window that starts
there and each window that starts up to 20 cycles later hold 40 to 60 % up
decisions. The settled limit cycle at a last step of 1/32 LSB ran four
decisions of each sign and read 40 to 60 % in every 20-cycle window, while an
accumulator still walking runs one sign for far longer. A window that has not
opened by cycle 160 is taken there, and the bench prints its figures and
fails. The 160 cycles let the accumulator walk about 2 LSB at the last step
of 1/64 LSB a decision, about 0.35 to 0.65 MHz at the corners' LSB. The last
step became 1/64 LSB because the ring scaled for noise raised the
comparator's gain (Logic, Integral path), and the figures of this section
were taken at 1/32 LSB.

The phase error must also stay within 50 ps of its lock-window mean from
``settle_ns`` after the closing edge up to the end of the window, and
``settle_ns`` must not exceed the window's start. The earliest start was 1.2
us while the ``vbt`` line oscillated (see the design failures), and has been
0.8 us since the loop settled in 280 to 380 ns at the three corners (rehearsal
on commit 5be5e46). The step's errors are taken
from the mean over the 20 cycles before the step, which is the same
reference as the model's step response, and the power is read over those 20
cycles too.

The window opened at a fixed 0.8 us before (Design review, DR-51). At fast
the whole loop on the drawn ring then read 25 % up decisions, 10.9 ps of lock
error and a 0.63 MHz preset error, where the settling run read 45 %. The loop
model closed as that run closes (``python3 -m model.closing FIT B,D,G`` on the
fit of each corner's model bench, ``signoff sim`` on this branch at commit
23b53f4 with the ring extracted with capacitance only and the other blocks
schematic, codes from that bench's cold start at N = 24) does not show that
walk. Closed 1 ns
early and 1 ns late of quadrature from DAC codes 1.5 to 5.5 LSB either side of
the settled code, every run reached 1/32 LSB only after the walk, and its
window opened soon after the fixed time. Started at 1/32 LSB instead, as if
the first decisions had changed sign five times, the model walks through the
fixed window with one sign. These are model figures:

=============================== ============ ============ ============
figure                          tt           slow         fast
=============================== ============ ============ ============
codes at N = 24: band, DAC,     5, 1104, 9   1, 1046, 8   11, 1040, 10
gain
LSB                             0.28 MHz     0.24 MHz     0.33 MHz
step at 1/32 LSB from cycle     39 to 52     38 to 54     41 to 54
up share at cycle 40            30 to 65 %   40 to 65 %   45 to 65 %
window opens at cycle           40 to 54     40 to 54     40 to 59
started at 1/32 LSB: up share   0 or 70 to   0 or 90 to   0 to 30 or
at cycle 40                     100 %        100 %        100 %
started at 1/32 LSB: window     72 to 140    50 to 131    42 to 127
opens at cycle, within 3.7 LSB
=============================== ============ ============ ============

Started at 1/32 LSB from 4.5 to 5.5 LSB off the settled code, nine of the
twelve runs had not opened a window by cycle 160. The bench prints the cycle of the sixth change of sign
of the decisions (``fine_step_cycle``), at which the accumulator reaches
1/64 LSB, so that a whole-loop run shows whether its step came down before
the walk was over. The longer run costs about 2.8 us of transient, about 34
minutes a corner at the measured 12 minutes a simulated microsecond. The
whole-loop bench has not been run with the new window.

Figures
-------

============================ ==================================================
Figure                       Definition
============================ ==================================================
preset_band, preset_dac,     the presets, and the gain code before rounding
preset_gain, gain_exact
dac_lsb_khz                  ring frequency step of one DAC LSB, from the counts
count_drift_mhz              second minus first window of the last count
start_error_ps               divided-edge error at the closing edge
settle_ns                    from the closing edge until the phase error stays
                             within 50 ps of its lock-window mean
window_cycle                 cycle after the closing edge at which the lock
                             window opens
up_share_fixed_pct           share of up decisions over the 20 cycles from
                             cycle 40, where the window opened before
fine_step_cycle              cycle of the sixth change of sign of the
                             decisions, when the step reaches 1/64 LSB
lock_error_ps                largest deviation of the divided edge from its
                             mean over the lock window
quadrature_offset_ps         mean divided-edge offset from quadrature over the
                             lock window, positive when late
spur_50_dbc, spur_100_dbc    sidebands of the spine clock's edges over the
                             lock window
up_share_pct                 share of comparator decisions equal to 1 at the
                             falling reference edges of the lock window
dac_mean                     mean DAC code over the lock window, the settled
                             code
dac_pp_lsb, dac_net_lsb      DAC code range and net change over the window
preset_error_mhz             preset DAC code minus the settled code, times the
                             measured LSB
preset_error_abs_mhz         its magnitude
v2i_mean_ua                  mean v2i output current into the ring control node
step_peak_ps, step_last_ps   phase error after the step, from its mean over the
                             20 cycles before the step, at its largest and at
                             the last cycle
step_error_pct               largest model-minus-transistor difference of the
                             step response over the 30 cycles, as a share of
                             the step
i_BLOCK_ua, power_mw         each block's mean supply current and the total
                             power over the 20 cycles before the step
preset_s, phase_run_s,       wall time of the presets, the phase run, the loop
loop_run_s, wall_s           run and the whole bench
loop_run_us                  simulated time of the loop run
============================ ==================================================

Results of the whole loop
-------------------------

On the ring scaled for noise, drawn and extracted, with the lock window that
opens on balanced decisions and the accumulator's last step at 1/64 LSB,
``make whole-loop`` did not finish at any corner (commit 822d842, the three
corners side by side). Every corner found its presets (band 3, DAC 920,
gain 15 at tt and band 8, DAC 1109, gain 18 at fast, 0.22 and 0.23 MHz per
LSB, count drift 0.010 and -0.030 MHz), but its loop run of 4.88 us kept
every node of the top and grew to 7.9 GB, and the three side by side ran the
machine's 23 GB out: the kernel ended the slow run's ngspice after about an
hour and the fast one's after about 80 minutes, while a sign-off rehearsal ran
beside them, and the tt run was stopped to keep that rehearsal alive. The
loop run now keeps only the vectors that the bench writes and measures. The
reruns of tt and slow with that change were stopped before their loop runs,
to leave the machine idle for the last rehearsal, so the whole loop has no
figures on this release and the lock window's balance on transistors at fast
(Design review, DR-51) is not yet shown.

The table below is the release before the one before this one.

``make whole-loop`` without device bypass, the three corners side by side
with development runs and part of a sign-off run beside them (schematic). It
ran on the circuits and logic of the release before this one. It has not been
rerun since the ring's inverters, DAC span and base current, the ``vbt``
filter, the accumulator's lead and the second preset count changed, nor on
the drawn ring, because a corner takes over an hour here. Its lock window
opened at the fixed 0.8 us after the closing edge:

============================== ============ ============ ============
figure                         tt           slow         fast
============================== ============ ============ ============
presets: band, DAC, gain       3, 1009, 16  0, 1507, 16  9, 992, 18
count drift of the last count  -0.15 MHz    -0.19 MHz    -0.07 MHz
settled within 50 ps           140 ns       140 ns       140 ns
lock error                     2.4 ps       2.0 ps       2.1 ps
share of up decisions          55 %         50 %         50 %
preset error                   0.99 MHz     0.60 MHz     0.27 MHz
model step error               5.2 %        6.9 %        4.6 %
spur at 50 / 100 MHz           -62.8 /      -73.3 /      -56.4 /
                               -61.0 dBc    -52.5 dBc    -40.0 dBc
power                          6.01 mW      5.20 mW      7.00 mW
wall time                      68 min       61 min       78 min
============================== ============ ============ ============

At N = 16 and 20 (0.8 and 1.0 GHz) the same bench ran at tt on the drawn
ring (``make whole-loop-ratios`` on commit c15ab7d, ring extracted with
capacitance only, other blocks schematic, both runs side by side on a machine
shared with other simulations). Both settled and locked:

============================== ================= =================
figure                         N = 16, 0.8 GHz   N = 20, 1.0 GHz
============================== ================= =================
presets: band, DAC, gain       11, 1002, 15      6, 952, 15
count drift of the last count  -0.005 MHz        -0.09 MHz
start error                    -1013 ps          -1084 ps
settled within 50 ps           320 ns            320 ns
lock error                     3.7 ps            4.9 ps
lock point from quadrature     -19.0 ps          -15.3 ps
share of up decisions          50 %              40 %
DAC code over the lock window  1 LSB p-p, net 0  2 LSB p-p, net -1
preset error                   0.07 MHz          0.19 MHz
model step error               4.9 %             4.1 %
spur at 50 / 100 MHz           -67.2 / -63.8 dBc -68.6 / -62.2 dBc
power                          5.00 mW           5.50 mW
wall time                      65 min            66 min
============================== ================= =================

The transistor counts choose gain code 15 at both ratios. The corrector's and
the output buffer's currents fall with the output frequency (966 and 154 uA at
0.8 GHz, 1197 and 191 uA at 1.0 GHz), and the rest of the loop draws the same
current at both.

With bypass, in the last release's sign-off run, the same bench read a count
drift of 2.24 MHz and a phase error ringing by about 80 ps at slow, and did
not settle there. The transistor counts choose gain codes 16 to 18, where the
logic's trim around the model chooses 12 to 14 (the settling run's presets);
both settle, and the difference is the open trim reference noted in the
design failures.

Model agreement
---------------

The loop model is fitted to the same corner's block benches
(``benches.fits.fit_corner``, without its noise runs) in the run folder's
``fit`` folder, beside the loop run and one block bench at a time, so the
bench keeps two ngspice runs at once. ``model.step_response`` then starts the model locked at the band and
gain presets and at the code the transistor loop settled at, and applies the
same 1 ns step. ``step_error_pct`` is the largest difference of the two
responses over the 30 cycles, each taken from its own offset before the
step, as a share of the step. The step response of both is written to
``step_response.csv`` in the run folder. A fit or model that fails leaves the
figure out and fails the bench after the other figures are printed.

Settling of the counts
----------------------

A count deck of the muted top at tt (band 3, DAC code 385 of the ten-bit DAC,
gain 26), reading the frequency in 12-period windows every 50 ns, ran at
1203.6 ± 0.5 MHz from 20 ns to 520 ns with the reference still, while the
corrector's integrator slewed from 1.77 V to 0.84 V and settled at 420 ns.
The corrector therefore does not move the ring during a count by more than
the count's own scatter. With the reference running from 5 ns the same deck
read 1204.4 MHz at 20 ns and 1201.0 to 1201.5 MHz from 120 ns on. Both runs
were schematic, on the ring before its band plates were held.
