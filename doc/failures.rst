Design failures
===============

Each failure met during design is kept here with its cause and fix. Figures
are schematic unless a note says otherwise.

Behavioural loop settled 37 ps off quadrature
---------------------------------------------

The bring-up deck (``benches/bringup/loop_behavioural.sp``) first reset its
integrator for 120 ps after each reference edge. The integral path then
balanced the mixer output over the rest of the period only, and the loop
settled 37 ps late with 0.25 uA standing in the v2i. The reset was cut to
10 ps, after which the loop settled at quadrature within 1 ps. The
transistor intdump avoids the gap with two halves that take turns, so one
half integrates while the other is compared and reset.

Comparator repeated its last decision
-------------------------------------

The first comparator read the StrongARM outputs straight into a NAND latch.
With 1 mV at the input both outputs stayed high long enough for the latch to
keep its old state, so cmp repeated the previous decision. An inverter on each
StrongARM output now drives the latch, and the comparator bench alternates
+1 mV and -1 mV every period to catch a repeat.

Ring with a stable operating point
----------------------------------

A ring sized with stronger inverters had a stable DC point at ff, -40 °C and
band code 0, and did not start from a small kick. The stages were resized
until the ring started in every band at every corner in the ring bench.
Start-up from the supply ramp is shown only by the loop bench at tt.

Ring gain too low at 500 uA
---------------------------

At the planned 500 uA of control current the ring's frequency rose only 0.7
times as fast as its current, which gave 1.7 MHz/uA. The base current was
lowered to 320 uA (357 uA at DAC mid-code), which gives 2.27 MHz/uA near
1.2 GHz at tt and a DAC step of about 0.17 MHz. The DAC's full scale is then
21 % of the control current instead of 15 %.

Detector zero 77 ps ahead of quadrature
---------------------------------------

The detector bench found the integral path's 50 % point 54 to 86 ps before
quadrature. The cause was in the mixer: the divided clock reached the quad
through the NAND gates that implement mute, while the reference pair was
driven straight from refo. The reference pair now has the same gate, with its
second input tied high, and the crossing lies within 11 ps of quadrature at
every corner.

DAC preset counted before the gain trim
---------------------------------------

The loop bench first counted the DAC preset at gain code 16 and then changed
the gain code. The v2i's standing current moves with its code, so the loop
closed with an offset the count never saw (DR-16). The last count and the
correction now follow the gain trim.

Loop bench too slow with co-simulation
--------------------------------------

With the Verilator logic in the deck, ngspice cut its truncation-error
tolerance to 1 for the XSPICE devices. Over the first 60 ns it rejected 1128
time steps for 4639 accepted, and ran 1.5 times slower than the same deck with
the default tolerance, which rejected none. The loop deck sets ``xtrtol=7``, because its step is
bounded at 16 ps by the 50 points per cycle that the ring needs anyway.
Frequency counts on the whole analog top took 160 s each, so the counts that
set the presets run on the oscillator, dividers, corrector and proportional
path alone, at about 50 s each.

DAC carry glitch broke lock
---------------------------

The first whole transistor loop at tt locked within 150 ns but read a lock
error of 131 ps, against 100 ps. The phase jumped by about 90 ps whenever
the sigma-delta moved the DAC code from 352 to 351, where bit 5 turns off and
bits 0 to 4 turn on: one output period shrank from 830 ps to 788 ps. The DAC
switched each source on and off with a single switch, so a source's drain
node rose to vdd while off and dumped its charge into the ring's control node
when switched on. A deck that steps the code across that carry into a copy of
the ring's control diode measured 24.5 fC. Each source now conducts all the
time and is steered into iout or into a dump diode that sits near the control
voltage. The same deck measures 0.9 fC, and the DAC bench still gives 73.9 nA
per LSB, monotonic, with a largest DNL of 0.17 LSB.

Operating point at the fast corner
----------------------------------

At the fast corner the first loop run started with the ring at 1.9 GHz,
which fell to 0.89 GHz over 150 ns, and the divided clock never came near the
reference. The operating point was wrong: Newton steps did not converge on the
whole top, gmin stepping failed, and ngspice went on from a state with the
DAC's input inverters at mid-rail, vbp at 0.32 V and 117 mA of supply
current. Bisection put the failure on the corrector, whose integrator closes a
DC loop around the spine driver. The frequency counts that set the presets
started from the same state and were wrong too. Every deck that the loop bench
writes now turns gmin stepping off (``gminsteps=0``), so ngspice falls back
from Newton steps to source stepping and then to the pseudo-transient method,
which finds the right state at the fast corner. Going straight to the
pseudo-transient method did not finish at the slow corner. With the logic in
co-simulation the operating point does not converge at all, so the loop deck
starts with ``uic`` from the node voltages of the analog top's own operating
point at the preset codes.

Preset counts a few MHz off the locked loop
-------------------------------------------

The frequency counts that set the DAC preset run 20 ns to 60 ns after the
operating point. At tt the preset from counts with the ring kicked by a
200 ps current pulse was code 413, and the loop settled at 385, so the counts
read 4.7 MHz low. Counts that started from a ring node held low at the
operating point read 2.3 MHz high instead (preset 351, settled at 365). A likely cause,
not yet checked by a run, is that the count window falls inside the settling
of the corrector's integrator. The integral path walks either error out
within 0.7 us, but the error is larger than the 1.5 MHz that the calibration
must reach. This is still open: the counts need a start from the corrector's
settled state, or a later window.

Band plate held at half the supply
----------------------------------

The first fix for the floating band plates held every off plate near vdd/2
through a weak device. No MOS channel at about 1 GHz is both weak and small:
at any length it presents roughly 25 kohm, about the impedance of the 4.5 fF
unit capacitor itself, so the hold loaded the band. Each off plate is now held
by a minimum NMOS to its own stage node, which is where the operating point
puts it anyway. The count deck (``ring_settle`` bench, tt) reads 1167.5 MHz
20 ns after start and 1167.3 MHz at 1.35 us, with the off plate at a mean of
0.82 V swinging from 0.06 to 1.61 V.

Band weights not binary
-----------------------

The off plate's own junction takes a larger share of the small band
capacitors, so the bits weighed 1 : 2.25 : 4.7 : 9.7 at tt and some band steps
reached 35 % of the DAC span. The drawn sizes were corrected to 4.5, 8.5, 16
and 31 fF, which gives 1 : 2.0 : 3.9 : 7.5 at slow and 1 : 2.15 : 4.4 : 8.8 at
fast. The fixed 14 fF capacitor stays, because a smaller one raised the band
step at the fast corner to 48 to 73 % of the span.

Bias collapse at the slow and cold crossing
-------------------------------------------

At ss, 1.71 V and -40 °C the beta multiplier's PMOS diode sat over the 4x
NMOS, which went into triode, and the bias fell to 53 uA of supply current.
The mirror pair is now ``pfet_01v8_lvt`` (0.92 V of gate drive at 10 uA there,
against 1.35 V for ``pfet_01v8``), and ``vbp`` comes from its own unit PMOS
diode over an NMOS sink.

Temperature loop of the bias
----------------------------

The threshold-referenced loop that makes ``vbt`` oscillated with a 0.2 pF
compensation capacitor (the unit current swung from 2.6 to 24 uA at tt) and
still rang with 0.8 pF at ff, 1.89 V and -40 °C. It is stable with 1.8 pF.
Its first start-up, a 0.7 uA trickle from ``vbp``, took 3 to 5 us at ss and
-40 °C, and a kick into the resistor node then locked the loop in a second
state at 17 to 18 uA. The start-up now pulls the PMOS diode's gate low, under
its own detector. The bias bench uses gear integration, because trap made the
mirror currents ring after a 20 ns supply ramp and read as slow settling.

Residual drift of the ring over temperature
-------------------------------------------

With ``vbt`` compensated, the ring at a fixed band and code still moves with
temperature, because its own speed at a fixed current rises by 15.4 % at tt,
18.4 % at slow and 7.3 % at fast from -40 to 125 °C, and differs between
bands. No single temperature coefficient of ``vbt`` cancels every corner, so
the mix was set for about equal and opposite drift at slow and fast
(``ring_drift`` bench: +1.1 % at tt, +5.7 % at slow, -6.7 % at fast). This is
still too much at slow (see the ``temperature_hold`` row in
``signoff/pending``).

v2i gain law
------------

Binary degeneration segments in series give a hyperbolic gain law, with steps
from 2 % to 12 % and too narrow a range for the slow corner (DR-20). The v2i
now has a floating-point law: two bits choose one of four degeneration values
a factor 37/21 apart, and three bits add 2, 4 and 8 units to a 21-unit output
mirror on both sides, so the standing current still cancels. Tails made of one
long device did not copy the bias unit (supply current rose from 75 to
119 uA) and are now stacks of unit devices. At ss, 1.71 V and -40 °C the tails
first lost their headroom and code 8 read 4 % below code 7. The input pair was
widened and the amplifier's output common mode raised by about 90 mV.

Ripple attenuation spread over corners
--------------------------------------

The proportional path's RC poles move by about ±30 % with the resistor and
capacitor corners, so the loss at 100 MHz varied by 10 dB and was worst at
fast, where the loop read the 100 MHz spur at -29.2 dBc. A twin-T network at
the amplifier input now puts a null near 105 MHz at tt (79 MHz slow, 145 MHz
fast) whose depth does not depend on loading. The chain bench reads the
100 MHz loss at -56.0, -46.4 and -35.8 dB at tt, slow and fast, against
-30.6, -35.9 and -25.8 dB before, for 1.2 to 1.3 degrees more lag at 2.2 MHz.

Counter front end too slow for cnt_clk
--------------------------------------

A synchronous, gated 13-bit counter on ``cnt_clk`` missed its 1.6 ns period at
ss by 2.0 ns before buffering and 0.43 ns after repair, because of the
asynchronous-reset flop's clock-to-output delay and a multiplexer select. Only
the toggle stage runs on ``cnt_clk`` now. The Johnson prescaler and the 10-bit
counter ripple from it, and a count is the difference of two still readings.

Accumulator timing
------------------

The half cycle from the falling-edge decision through the 17-bit adder and the
sigma-delta to the DAC code missed by 0.81 ns in a placement estimate at ss.
Both outcomes are now registered on the rising edge and the decision only
selects between them. The accumulator's own path (adder, sigma-delta adder,
incrementer) was merged into one sum.

Gain trim table rounding
------------------------

Thresholds of the gain trim rounded to 1/16 of a count gave one-code errors at
three count differences. They are held to 1/128 of a count, and a test sweeps
every difference from -5 to 400.

Integral path hunting through the lock window
---------------------------------------------

The settling run of the loop bench read 20 % up decisions over its lock window
at fast, against 25 to 75 % for ``lock_balance``, with runs of 12 to 17
decisions of one sign. The phase error answers a code change only through the
proportional loop's lag of about three reference cycles and the decision's
latency, so a settled run lasts about 8 decisions at any step from 1 to 1/16
LSB (model without noise). Each halving of the step leaves the overshoot of
the larger step to be walked back at half the rate, and the run after it is
about twice as long. The halvings from 1 LSB to 1/32 LSB took about 100
cycles after the loop closed, past the lock window 60 to 80 cycles after it.
The model of the fast fit, started 1 ns off with the settling run's presets
and the largest comparator offset, read the same 20 % over that window.

The code now leads the accumulator value by two steps in the direction of
each decision. Over four start errors and the eight comparator offsets of each
fit, every 20-cycle window from cycle 40 on reads 30 to 70 % in the model
without noise, where windows from cycle 60 on read 5 to 85 % before. The
longest run fell from 19 to 11 decisions. The trimmed bandwidth rose by about
5 %, the peaking stayed within the scatter between noise seeds, and the cold
start became one cycle shorter.

Bench faults
------------

Faults in benches, each found by a run and fixed in the bench:

- The count deck's threshold ``let vh = vdd / 2`` failed because ``vdd`` is a
  parameter and not a vector, so every measure of a 22-minute run failed. The
  deck now takes the supply through ``.csparam``.
- The temperature bench first read twice the ring frequency, because it took
  ``clk_div`` (the buffered ring tap) for a divided clock.
- ngspice's ``reset`` restores the deck's own ``.temp``, so ``option temp``
  must follow every reset, and ``reset`` also undoes ``alter``, which left the
  first ripple run of the chain bench muted.
- A Fourier window one sample off read 200 uV of 100 MHz ripple that was not
  there. The chain bench removes each signal's mean and slope first and
  checks the window's point count.
- The detector bench took any negative comparator reading for a missing
  measure, and a low output of -0.17 nV stopped the slow and cold crossing
  run. A missing reading is now marked by a sentinel below the output range.
- In Icarus, a reset set by a variable initialiser at time 0 never fires an
  asynchronous reset, so a counter clocked only by ``cnt_clk`` stayed
  unknown. The counter testbench drives a reset edge.

Ring frequency swing from the vbt line
--------------------------------------

The first whole-loop runs with the compensated ring current read lock errors
of 97.9 ps at tt and 154 ps at slow, and the phase error never stayed within
50 ps of its mean. With static codes the ring frequency swung by about 2 MHz
rms with a period near 80 ns, and followed the ``vbt`` line. A probe of the
muted top at tt showed the swing going on after the reference had stopped, so
the ``vbt`` line, loaded by the ring base and the DAC mirrors, was oscillating
by itself. The bias bench, which loads ``vbt`` with the ring's mirror alone,
did not show it. A 7.2 pF MIM reservoir from ``vbt`` to vdd stops it: the same
probe reads 0.38 MHz rms that settles, against 1.75 MHz rms that does not.

Operating point of the whole top
--------------------------------

With the new bias, ngspice's operating point of the muted top fell from
Newton steps through source stepping to its pseudo-transient method, and ran
for more than 10 minutes at the fast corner. Gmin stepping gave a state with
218 mA of supply current. The count, phase and loop runs now start with
``uic`` from one operating point per corner, and a 0.6 us power-up run from a
20 ns supply ramp stands in when that operating point takes over 180 s. The
fits measure the v2i and the DAC in transients that step the code, because
one operating point per code put some codes of the fast corner on a wrong
state (Gm of 35 to 680 uA/V, DAC bits of about 1330 LSB).

Preset counts on a held reference
---------------------------------

The block-only count deck with the reference held still read 1195 to 1198 MHz
at the code where the top with the reference running reads about 1201 MHz.
Runs on the muted top at tt showed the corrector's settling does not move the
ring during a count (12-period counts every 50 ns read 1203.6 ± 0.5 MHz from
20 to 520 ns), but starting the reference moves it by about 3 MHz over the
first 100 ns. Counts now run on the muted top with the reference running, and
the last count starts at 120 ns and spans 8 reference periods.

Jitter peaking with a 1/8 LSB last step
---------------------------------------

With the comparator's gain set by jitter, a last accumulator step of 1/8 LSB
puts the integral zero too near the crossover, and the model read 1.4 to
2.0 dB of peaking at tt and slow (DR-15). With 1/32 it reads 0.4 to 0.6 dB,
so fine_step is set at reset. A DAC fit with bit errors of 0.3 % of each
bit's weight gave a 3 LSB step at the major carry, an 11.4 ps limit cycle and
5.4 dB of peaking in the model, so the DAC's error at its major carry must
stay well under 1 LSB (the DAC bench reads a largest DNL of 0.16 LSB at tt).

Fit benches
-----------

Each failure below was found by a run of the fits and fixed there:

- The signoff header's own seed option wins over any later one, so all eight
  comparator mismatch runs drew the same sample. The seed option now comes
  ahead of the header.
- The held mixer's source on ``refo`` shorted the reference buffer's output,
  and the intdump gain read 0. The held mixer has its own nets.
- At slow, band 15 at code 0 runs at 0.41 GHz, and a 6 to 8 ns count window
  caught only three edges. The windows are 10 ns.
- The amplifier's output offset moved equal inputs outside a ±10 mV sweep at
  slow. The sweep is centred from an operating point.
- The fitted pole pair of the amplifier is slightly complex (Q 0.60 to 0.61),
  so the file gives the best double real pole and the quality as an extra.

Logic bench
-----------

The cocotb runner replaces PYTHONPATH with the caller's ``sys.path``, so a
cold start from a temporary folder could not import the benches. The runner
now puts the project root first. The polarity case first started 6.4 ns from
quadrature, because the sequencer's start-up codes run the ring elsewhere
until the track entry; the case leaves and re-enters the track state first.
The loss-of-lock case first reported a relock 0 us after calibrate, because
the loop had regained lock by itself at the new reference; it now times the
lock that follows the recalibration's own close.

Loop gain above target at the slow corner
-----------------------------------------

With the wider v2i, the loop bench's presets set the gain code from trim
counts taken with the quad held, but scaled the wanted trim step by a trim
phase measured on the running mixer. Held, the trim step is about a tenth
smaller (53.8 mV against 60.3 mV at slow, mixer deck), so the presets chose
gain 16 at slow where the logic's trim around the fitted model chose 12, and
the loop rang by up to about 80 ps near 3.5 MHz after settling (loop bench at
slow). Presets that took the trim step with the quad held chose gain 14 at
slow and 15 at tt, and cut the ringing at slow to 55.9 ps, but the loop then
settled only 1360 ns (slow) and 1460 ns (tt) after closing, after the 1.2 us
window, so that change was not kept. The slow corner still fails.

The ringing at slow was the simulator's
-----------------------------------------

The cause of the ringing above was found later, and it was not the gain. The
loop decks were written with ngspice's device bypass on (``bypass=1``), which
skips a device's evaluation while its terminal voltages move less than the
relative tolerance, about 0.9 mV at the bias's threshold-loop nodes. The
threshold loop, with a loop gain of about 12, then wandered by about ±1.7 mV
at slow and 125 °C, ``vbt`` by about ±0.4 mV, and the ring, which moves about
5 MHz a millivolt of ``vbt``, by about ±2 MHz. Runs of the slow deck, 1.3 us
each with the DAC held (development runs, schematic): with bypass the phase
error swung 134 ps peak to peak, with the intdump and comparator taken off or
the corrector taken off it still swung 187 and 145 ps, with an 8 ps time step
69 ps, and without bypass 3.3 ps, ``vbt`` still to 10 uV; the bias alone
after a 5 ns current kick rang for over a microsecond with bypass and settled
within 300 ns without it. The decks now leave bypass off, as ngspice's default
and the other benches do. A run without bypass costs about 1.7 times as much,
so the whole transistor loop became a make target and the sign-off's loop
bench runs the specification's two runs instead (doc/loop_bench.rst). The 7.2
pF reservoir on ``vbt``, added against a 12 MHz oscillation seen in the same
decks, stays: it also filters the bias's own noise, and no run without bypass
has yet shown whether the oscillation was real.

Muted mixer level of the fit
----------------------------

The logic's calibration around the model fitted at slow closed the loop at
DAC code 1487, but the settling run's loop settled near code 1510, 2.7 MHz
away (development run of the loop bench's settling run, schematic). The
muted top read 1.19711 GHz at code 1487: its mixer gave -1.2 mV and the v2i
-0.24 uA, where the fit's mixer bench gives a muted level of +15.6 mV, which
the model turns into about +1.25 uA at gain 12. The fit's muted level is
taken in a segment of the mixer deck that follows others, and does not match
the mixer muted in the top with the reference and divided clock running; it
is still open in the fit. The loop bench now corrects the logic's DAC code
by a last count on the muted top of the settling run, as the logic's own last
count does on the circuit, and the preset error at slow fell to 0.20 MHz.

Lowest band at fast, band capacitors a quarter larger
-----------------------------------------------------

At fast the lowest band reaches 0.80 GHz only at DAC code 0, so the logic
ends N = 16 in cal_fail. Band capacitors a quarter larger (5.5, 10.4, 19.6
and 38.5 fF, switches unchanged) brought band 15 at code 0 to 0.695 GHz at
fast and -40 °C and 0.628 GHz at 125 °C, left band 0 at full code at 1.208
GHz at slow and -40 °C, and kept every overlap above 40 % (ring bench,
development runs, schematic). But the largest band step grew to 39.2 % of the
narrower band's DAC span at tt and 44.6 % at slow, against the 40 % of
``band_step``, which the circuit met before. The change was not kept. The
lowest band needs either a wider DAC span (more DAC current against less base
current, at a larger LSB) or a fifth band bit, with the logic one bit wider.

Lowest band at fast, a wider DAC span
-------------------------------------

The second attempt took the range from the DAC instead of the band: the
ring's base current went from 30 to 26 ``vbt`` units and the DAC's coarse
and reference units from 1.39 to 1.10 um long, so the DAC's full scale rose
from about 154 to 202 uA at tt, about three quarters of the base current
instead of half. Ring bench, development runs, schematic: band 15 at code 0
ran at 0.707 GHz at fast and -40 °C, band 0 at full code at 1.218 GHz at
slow and -40 °C, the largest band step fell to 21.5 to 27.7 % of the
narrower band's DAC span, and every overlap stayed above 73 %; the logic's
cold start around fits of these circuits (make fits) calibrated N = 16 at
fast (band 15, code 410, gain 10) and locked, and the slow temperature hold
rose from 4.2 to 5.6 %. But at fast and 125 °C the ring at band 0 and code
0, now 260 uA, oscillated for five cycles and stopped, its first stage node
settling at 0.94 V (a 30 ns run of the ring bench's deck), so the ring bench
had no frequency there and the crossing rows could not be measured. The
change was not kept. The ring's gain at its lowest current is the limit:
a smaller base current needs stronger stage devices, or a floor on the
current at code 0, before the DAC can take a larger share of the range.

Jitter from the vbt branch and the control diode
------------------------------------------------

The model bench at tt gave 17.5 ps of jitter against 12 ps, 15.5 ps of it
from the ring and 6.9 ps from the DAC. A per-device ``.noise`` breakdown of
the fit's decks (schematic, tt) traced nearly all of it to flicker noise that
reaches the ring's control node: the ring's whole control current, base and
DAC together, is mirrored about 19 times from the 20 uA ``vbt`` branch of the
bias, and the flicker noise of that branch's summing mirror (``xsn``,
``xnt``, w=2 l=1) and of the beta multiplier's unit diode is amplified by the
same ratio. Of the DAC's 6.9 ps, 6.8 ps is this bias noise and 0.85 ps the
DAC's own devices. The control diode ``xnd`` adds about 15 ps more by the
same route.

``vbt`` is now low-pass filtered in the bias: the diode branch drives the
line through a resistor into the line's reservoir, a corner near 22 kHz. A
switch bypasses the resistor for about 2.5 us after power-up, timed by a weak
``vbp`` source charging 1.5 pF, so ``vbt`` settles with the supply ramp and
not over the filter's 7 us. The DC point is unchanged. The first cut used
500 kohm and a reservoir doubled to 14.4 pF; the bias bench then read a
settling time of 2.59 us at slow and 125 °C against 2.3 us, because the
larger reservoir, pulled up with the supply, takes longer to discharge to
its final level. 1 Mohm into the original 7.2 pF gives the same corner, and
the bias bench settles in 1.21 to 1.67 us at every corner and temperature
(schematic).

Longer starving and mirror devices (``xnd``, ``xns``, ``xnm``, ``xpd``,
``xps`` from l=0.3 to 0.6 at the same W/L) were tried for the diode's
flicker noise. The ring bench then ran band 0 at full code at 1.70 GHz at
slow and -40 °C, band 15 at code 0 at 1.53 GHz at fast and -40 °C, with
band steps of 62 % and above against the 40 % of ``band_step``, so the
change was not kept. The control diode's flicker noise still needs a fix
that holds the ring's range.

Ring noise of shared sources underestimated by the fit
------------------------------------------------------

The ring's phase noise in the fit came from the stage currents at eight
bias points, weighted by the impulse sensitivity. Its low-frequency part
takes the sign of each bias point from the sensitivity alone and adds the
three stages in power. Both are right for a device inside one stage. A
source that all three stages share (the control diode, the base current,
``vbt`` and the pmos-side mirror that sets ``vpg``) enters through the nmos
on the falling edge and through the pmos leg on the rising edge, so its
terms cancelled in the estimate where they add in the ring, and its three
stages add in amplitude. A 1 Mohm resistor from the control node to a fixed
voltage, whose effect on frequency is exactly the ring's measured gain times
its current, gave 0.16 of that power in the fit's estimate (0.48 with the
stages added in amplitude). Computed as a current into the control node
times the ring's gain, as the DAC's noise is, the shared sources gave about
41 ps at tt on the unfiltered bias, against the model's 15.5 ps for the
whole ring.

The estimate is fixed. The stage runs hold ``ctl`` and ``vpg`` at their
operating voltages, so only each stage's own devices are weighted by the
sensitivity, and the shared sources are fitted as one noise current into
``ctl`` (Block-bench fits, section Noise). The ``vpg`` current is referred to
``ctl`` by the ring's measured gain from each node, -0.71 of the ``ctl`` gain
at tt. The model bench at tt (one run under signoff, schematic fits, with
the first cut of the ``vbt`` filter and the ring as it was before the change
below) gave, as model figures:

========================= ===========
Jitter at 1.2 GHz         tt (ps)
========================= ===========
ring stages               8.0
control node              15.9
detector                  3.7
v2i                       1.7
DAC                       1.1
reference floor           0.3
integral limit cycle      0.7
total, root sum squared   18.3
noisy copy's own edge     19.0
========================= ===========

The jitter row still misses its 12 ps. A per-device ``.noise`` breakdown of
the same run's control-node deck, weighted by the loop as the model weights
it, puts 14.4 ps of the control node's 15.9 ps on the flicker noise of the
control diode ``xnd`` and 5.5 ps on the mirror ``xnm`` through ``vpg``. The
bias line adds about 3 ps and the base current's own devices 1.8 ps. The two
nmos devices of the control mirror are the ones to fix, within the ring's
range (see the longer devices tried above).

Lowest band at fast, a wider DAC span on stronger stages
--------------------------------------------------------

The third attempt kept the wider DAC span and found why band 0 stopped. At
ff, 1.89 V and 125 °C the balanced point of a stage puts both starving devices
in triode (source nodes 0.18 V and 1.73 V) and the minimum-length inverting
devices at the edge of saturation, where their gain is lowest. In development
runs of the ring bench's deck at band 0 and code 0, the released stage with
0.15 um inverters and the fixed 14 fF capacitor oscillated with 28 and 30
base units and stopped with 26 or fewer, so the released ring, at 30 units,
had been little more than 10 % of current from the stop. At 1.71 V it
oscillated down to 22 units.
Inverting devices of 0.18 um run down to 19 units, but cost 4 % of speed at
slow and -40 °C; without the fixed 14 fF capacitor on each stage node, band 0
at full code runs at 1.47 GHz there instead of 1.21 GHz, and band 15 at code
0 at fast and -40 °C at 0.692 GHz (ring bench, schematic). The largest band
step rose to 39.3 % of the span at slow and 125 °C, between bands 0 and 1,
against the 40 % of ``band_step``, and the temperature hold rose to 36.0,
34.5 and 41.5 % at tt, slow and fast (temperature bench). This change was
kept.

Jitter, a long control diode
----------------------------

With the shared noise fitted as a current into ``ctl``, the model put 17.4,
15.6 and 19.2 ps of jitter at tt, slow and fast on the ring above with the
filtered ``vbt`` line, the control node 14.8, 12.0 and 16.5 ps of it (model
on the fits committed with these circuits, ``python3 -m benches.model
--fit``). The third attempt at the jitter made the control diode ``xnd`` and
the pmos leg ``xnm`` 1 um long (w=18, three and one fingers) against the
stages' 0.3 um, so their flicker noise current falls about tenfold at the
same current, with the width set for the same ``ctl`` voltage within 13 mV.
The ring bench kept its range (0.663 GHz lowest at fast, 1.469 GHz highest at
slow and -40 °C, band steps at most 33.1 %), and the model gave 11.9, 12.2
and 13.2 ps, the control node 8.0, 7.3 and 8.7 ps (fits bench on that ring,
then the model as above). But the long diode's threshold moves with
temperature unlike the stages' short devices, so the ring at a fixed band and
code drifted 41.6 % of the DAC span from -40 to 125 °C at slow, and the
temperature bench read a hold of 7.9 % there against 10 %. The change was not
kept. The stages' own noise (7.4 to 8.9 ps) and the control node's are of the
same size, so the jitter row needs both the control mirror's flicker noise
and the stages' reduced, with the bias's temperature shares set again for
the mirror that results.

DAC preset past the target on the curved ring
---------------------------------------------

With the wider DAC span the ring's frequency is more curved against the
code: at slow the slope at code 189 is 1.15 times the chord from 512 to 1536,
where it was 1.10. The preset extrapolates along that chord and corrects once
with it, so the correction overshot, and the logic bench's preset sweep read
2.082 MHz at slow (target preset_slow_205, code 189) against 1.5 MHz, 1.196
at tt and 0.939 at fast (logic bench on the fits of the new ring, model
around the RTL). The sequencer now takes a second 256-cycle count and
correction after the first, and the sweep reads 0.863, 0.973 and 0.842 MHz;
the longest cold start grew from 30.8 to 36.6 us against 40 us (logic bench
of the last ``.ci/run``).

Drawn ring a quarter slower than its schematic
----------------------------------------------

The first drawn ring ran band 0 at full code at 1.094 GHz at slow, against
1.511 GHz for the schematic with its estimated 2 fF wire loads (ring bench,
extracted with capacitance only). The band switches, the ``vss`` line and the
switch gate lines sat under the capacitor plates, the stage node tracks were
about 11 um long, and metal1 covered the inverters' drain strips in full. The
switches now sit beside the plates, the gate lines run in the gaps between
them, the drain strips carry metal1 over a third of their length, the stage
nodes run in metal4, and the third stage is drawn as the mirror image of the
other two so that the track closing the ring is as short as the others. The
two widest switches are drawn as halves that share the bottom plate contact,
which halves its junction. The ring then ran at 1.2145 GHz at slow and
1.188 GHz at slow and -40 °C, behaving like the bare schematic with about
11 fF more on every stage node, where 2 fF had been estimated.

Extracted ring below 1.2 GHz at slow and -40 °C
-----------------------------------------------

With no speed left in the drawing, the stage currents were raised at the same
control current. At 4/3 of the control diode (stage NMOS 40 um, PMOS diode
6 um) band 0 reached 1.454 GHz at slow and 1.440 GHz at slow and -40 °C, but
band 15 at code 0 ran at 0.790 GHz at fast against the 0.8 GHz that
``range_low`` allows, because the low end of the range rose by 30 % while the
top rose by 20 %. The ratio is now 6/5 (stage NMOS 36 um, PMOS diode 6.67 um),
which leaves about the same share at both ends: 1.350 GHz at slow and -40 °C
and 0.719 GHz at fast (ring bench on the extracted ring).

Layout rules met while drawing the ring
---------------------------------------

Each of these was found by Magic's full rules or the kit's KLayout deck and
fixed in ``layout/ring.tcl``:

- Metal3 hold vias beside the plates broke the 1.34 um clearance from metal3
  to a ``capm`` (Magic capm.11, KLayout capm.2b_a). The hold pairs and their
  stage-node islands sit in widened gaps between the capacitors.
- A bottom-plate via2 under the plate broke capm.8. The plate vias sit in the
  kit capacitor's own contact strip, 0.1 um clear of the ``capm``.
- Via stacks left metal3 pieces under the 0.24 um² minimum area (met3.6), and
  a tap beside the third stage's NMOS came out as a 0.15 um sliver of local
  interconnect (li.6). The islands are 0.42 by 0.6 um, and a rail tap is drawn
  only where the opening along the rail is longer than 1.6 um.
- The kit generator alternates gate contacts top and bottom for a length under
  0.26 um whatever its contact options say, and two gate contacts 0.44 um apart
  on the split switches broke poly spacing. One poly block in the gap joins the
  inverter's four fingers, and only one half of a split switch has a contact.
- Rail taps came within 0.185 um of the widest switch's gate contacts
  (licon.14, licon.9 with psdm.5a). The taps sit 0.065 um higher in the rail.

LVS found one open: when the stage NMOS was widened to six fingers, its source
bar started from the PMOS device's strip and left one ``sn`` strip
unconnected. The bar now starts from the NMOS device's own strip.

Transistor run 9 % slow at fast on the extracted ring
-----------------------------------------------------

The first sign-off run on the drawn ring failed the loop bench's transistor
run at fast: the phase error went from -467 ps to 5.66 ns in five cycles,
because the top oscillated at 1.092 GHz before the loop closed, where the
presets aimed at 1.2 GHz (``.ci/run`` rehearsal on commit b8df8eb). The run
starts from the operating point of the muted top. At fast, source stepping
fails there and ngspice falls back to its own short pseudo-transient, which
had run past its time limit on the schematic ring but now finished, with the
``vbt`` line 19 mV above its diode across the 1 Mohm filter (0.5617 V against
0.5430 V) and the DAC and ring currents 11 % low. A 7.2 us filter does not
settle in a 0.48 us run. An operating point from that fallback is now refused,
and the power-up run that already served at fast takes its place.

Ring bench starved past its time-out
------------------------------------

To keep the loop benches on the sign-off's longest path, one rehearsal ran the
ring's own configuration at a lower priority beside the whole IP's (commit
32c2d1f). Its three ring benches on the extracted ring then got almost no
processor time while the fits and loop runs were busy, and each was stopped
at signoff's 30-minute time-out, so ``ring_range_high`` had no value. Both
configurations run at the same priority again, as in the rehearsal before,
where the ring's benches took 9 to 11 minutes.

Model bench starved past a fit time-out
---------------------------------------

With the model bench at a lower priority than the loop bench (commit
32c2d1f), the rehearsal on commit f768d8e stopped the model bench at tt: its
v2i fit run, about 3.5 minutes on a loaded machine before, had no result within
the fit's 900 s time-out. The model bench runs at normal priority again, as in
the rehearsal on commit b8df8eb, where it passed at every corner.

Transistor chain of the loop bench starved in the sign-off
----------------------------------------------------------

Once the transistor run started from the settling run's lock point and ran 16
more cycles for the spurs, the loop bench's longest path became the fit, the
transistor closing-phase run and the transistor run, one after the other. In
the first ``.ci/run`` rehearsal of that bench (fresh clone of commit 7fb46b0,
stopped by hand after 36 minutes of sign-off) the loop fits with six runs each
took 16 to 17.5 minutes, the closing-phase run of 0.28 us took 15.5 minutes
at tt, where it takes about 6 minutes alone, and the power-up run that gives
the fast corner its starting state took 27 minutes beside the fits. The whole
run was on course for over 60 minutes. The machine was loaded with about 30
single-threaded runs at once, so every run of the chain got a fraction of a
core. A second rehearsal (commit 9769bba, stopped after 40 minutes of
sign-off) let the loop fits give way (niceness 5) and the model bench give way
further (niceness 10). The fast corner's power-up run then took 13.5 minutes,
but the fits took 20 minutes, the closing-phase runs 10 to 13 minutes, and
the model benches were still in their fits at 40 minutes, so that run was on
course for over 60 minutes too. The transistor run now has no closing-phase
run of its own. It starts beside the settling run, pauses before its closing
edge until the lock point is known, and places the closing edge itself
(Loop bench, Transistor run), which takes 0.28 us of transistor simulation
off the longest path.

The third rehearsal (fresh clone of commit 5be5e46, with the loop fits and the
model bench both at niceness 5, and with development runs of this session
beside it for part of the time) ended green in 96 minutes and passed every loop and model figure, but the
loop benches took 48 to 61 minutes and the model benches were still running
after 58 minutes. signoff runs at most eight bench runs at once, and the six
command benches held six of them for most of the run, so the block decks went
through the other two: the count-settling deck and the v2i's temperature runs
started only after an hour. A bench that gives way holds its place longer, so
the model bench runs at normal priority again, and only the loop fits give
way, for the power-up run beside them. The sign-off still takes over an hour
(signoff/pending, ci_time).

Sign-off over an hour: where the CPU time goes
----------------------------------------------

The landed sign-off of the last release took 107 minutes on the CI machine,
96 in the rehearsal here. Each bench was then run alone at tt with
``signoff sim`` and its processor time read with ``/usr/bin/time``: the loop
bench 43 minutes (its fit 21, the transistor run 16, the settling run 5), the
model bench 37 (its fit 35), the duty-cycle corrector's 20 runs 24, the ring
bench's three runs 15, the count-settling deck 17 and the v2i's three runs 9.
Over the three corners, with the planted fault that reruns the model bench at
every corner, that is about 450 to 550 processor minutes. The fits, twice a
corner and a third time for the fault, are half of it, and the sixteen band
runs are about 60 % of a fit.

The processor time of a run also grows with the number of runs beside it. A
fit's band run took 28 s of processor time alone, 38 s with seven others and
49 s with fifteen others on the eight cores. signoff runs up to eight bench
runs at once, and each command bench started six simulations of its own, so
the sign-off carried four to five runs a core for most of its first hour.
Every simulation that a bench starts now holds one of eight machine-wide
places while it runs (``measure/places.py``); the fits leave the last place
to the other runs, and the transistor run, which waits paused for the
settling run, holds none.

The band runs were cut from 78 to 55 ns of transient. A band's ring settles to
1e-4 of its frequency within 3 ns of its start and of each code step (band 3
at tt), so each code now holds 5 to 6 ns before its window; the windows are 7
ns, 9 ns at code zero (three periods at 0.33 GHz), and 10 ns for the 4 uA gain
step, which is read as the difference of two windows. The second divide-by-2,
the corrector and the spine, which load the ring only through the output
buffer and the first divider, now stand as their clock-input gate capacitance.
On bands 0, 3, 8 and 15 at the three corners the frequencies moved by at most
33 ppm, except 306 ppm at fast's band 0 and full code (2.09 GHz), where the
frequency itself wobbles by 0.05 % at about 80 MHz in either run, and the gain
by at most 0.9 % (0.87 % at band 0 and tt with a 7 ns gain window, which is why
that window stays at 10 ns). The impulse-sensitivity run, the noise fit's
longest path, runs its 20 kicks in two decks side by side. Its kicks land
where the band run's frequency, 0.2 % off the ring's own, puts them, and the
phase error grows with a kick's order, so 40 cycles a deck in place of 80
sample the cycle more evenly; the ring's share of the jitter estimate at tt
moved from 6.85 to 6.49 ps and the whole estimate from 16.42 to 16.25 ps. The
model bench at tt before and after these changes (``signoff sim`` runs of
this session, extracted ring, other blocks schematic): the same codes at N =
16, 20 and 24, trimmed bandwidth 2.898 to 3.059 MHz before and 2.928 to 3.058
after, peaking 0.50 and 0.56 dB, processor time 37 and 22 minutes. The loop
bench at tt with the shorter band runs: the same presets and transistor
figures, lock error 3.10 and 3.23 ps, lock point -1.01 and -0.82 ps, model
step error 3.1 and 3.0 %. The model bench's fit runs six decks at a time as the loop
bench's does. The logic bench's 110 jobs run in four Icarus processes (each
job resets the logic and builds its own plant), with output identical to the
single process, in 4 minutes beside the model bench where one process took 15
in the sign-off. The settling run's time to settle before the lock window is
back to the plan's 0.8 us: the loop settled in 280 to 380 ns in the last
rehearsal, and the run fails if it has not.

The rehearsal on a fresh clone of commit 351260f, with these changes and the
machine otherwise idle, ended green in 59.4 minutes: 46 minutes of sign-off
and 12 of planted faults, within the 60 by 36 s. The loop benches set its end:
their fits finished after 18 to 23 minutes, behind the model benches' fits
for the places, and their transistor runs took 18 to 25 minutes after that.
Letting the loop fits take places before the model fits was tried in a run of
the loop bench at tt beside the model bench at tt and at slow (the loop fit
held six of the seven places a fit may take within three minutes while the
model fits waited) and not kept: the count-settling deck ended with the loop
benches, and its start waits for the model benches' sign-off places, so model
benches that end later would likely move the sign-off's end later, not sooner.
No whole rehearsal was run with it.

The model and loop benches at a corner then shared their fit runs
(Block-bench fits document), and the corrector's deck went from 80 to 50
steps a cycle (duty within 0.04 % at tt with two mismatch samples). Run side
by side at tt by ``signoff sim`` (with other runs on the machine), the two
benches made their fits in 8.4 and 6.9 minutes, and every figure matched the
rehearsal on commit 351260f. The same release added the flow bench (12
minutes on two places) and the divider deck (7 to 15 minutes a corner). The
rehearsal on a fresh clone of commit 15f2e99 ended green in 64.1 minutes, 50.3
of sign-off and 12.4 of planted faults, over the 60. The loop benches' fits
ended after 13 to 17 minutes and the benches after 37 to 42. The count-settling
deck set the end instead: signoff starts the runs of the locked rows first, so
it started 28 minutes in, behind the corrector's 60 runs, the logic and the
flow, and ran 22 minutes beside the loop benches' transistor runs.
A 25 ps time step for that deck in place of 16 ps was then tried alone at tt
(``signoff sim``) and not kept: it took 15.1 minutes, no less than before,
and moved the ring by 0.13 % and the count difference from 0.008 to 0.032
MHz.

Divider deck: a time step too long for the divide-by-4/5/6
-----------------------------------------------------------

An early divider deck held the time step to a 25th of the input period, 114 ps
at 0.35 GHz. At ff, 1.89 V and 27 °C it read one divide-by-5 period in five
as 16 input periods in place of 20. The first two flip-flops of div456 form a
plain shift register, so the second one's input changes while it is still
evaluating the same clock edge, and the long step resolved that race the
wrong way. With a 14 ps step the chain divides exactly, and steps of 57 ps and
under gave the right count. The deck now caps the step at 40 ps, which gives
the held output's dip at each such edge within 0.16 V of the 14 ps run. The
divider itself was not changed. The div456 block bench steps 44 to 67 ps,
near that point, and has not been rerun with a shorter step.


Flow: the clock tree builder and the ripple clocks
--------------------------------------------------

Generated clocks on the outputs of ``counter.toggle`` and
``counter.johnson[1]`` made ``clock_tree_synthesis`` die with signal 11. The
constraints now create them only once ``::clock_tree_built`` is set. The flow
skips its own repair after the tree, and the hook after the tree sets the
flag, reads the constraints again, propagates the clocks, repairs timing and
legalises.

Flow: the count-read exception missed the ripple clocks
-------------------------------------------------------

The exception for the count read was first written from the count
registers' clock pins. It left out the paths that start at the outputs of
``counter.toggle`` and ``counter.johnson[1]``, which are clock sources and also
feed the count as data, and a trial routed block showed -7.65 ns of setup at
ss into ``counter.count``. The exception now also starts at the two ripple
clocks, and names register pins, because the flow names tie cells after the
register they feed and a cell pattern took one of them in.

Flow: pin access reused from global routing
-------------------------------------------

Detailed routing with ``-no_pin_access``, to reuse the access points of global
routing, stopped with DRT-0218 ("Guide is not connected to design") once the
antenna repair after routing had added two diodes, which have no access
points of their own. The router keeps its own pin access.

Flow: over the plan's 6 minutes
-------------------------------

The first flow runs took 13.7 to 14.6 minutes against the 6 of the plan. Pin
access ran twice at about 100 s each, and the router's first three passes
cover the whole block whatever the violations. Three free sites either side
of every cell and 35 % utilisation brought the bench to 8 min 15 s alone
(commit 52e4d45). Less met1 and met2 capacity in global routing set off the
antenna re-route after routing, which added 90 to 130 s, and was dropped.
The bench stays over the plan's time; the sign-off's time row carries it.

A run started while its settings were rewritten
-----------------------------------------------

In the ``.ci/run`` rehearsal on commit 15f2e99 the model bench at fast read an
intdump gain of 2.04678 where the rehearsal on commit 351260f had read 2.05102
from the same deck, netlist and models, and its comparator offsets, bandwidth
and peaking moved with it (bandwidth after trim 2.64 to 2.90 MHz against 2.65
to 2.94, peaking 0.66 dB against 0.66 dB at N = 16 and 0.53 against 0.42 at
N = 24). The run's log held 147 model warnings that ngspice prints only
without ``ng_nomodcheck``, so it had run without the folder's ``.spiceinit``.
Every deck of a fit folder rewrote that file in place before its run, and a
run that started during another deck's rewrite read it empty, and so also ran
without ``ngbehavior=hsa``. The rehearsal on commit 351260f shows the same
warnings in one run (the v2i codes 8 to 15 of the model bench at fast). The
file is now written only when missing or different, to a temporary name and
then renamed over the old one, so a run reads either the whole file or the
previous whole file. The fast corner's model figures of both rehearsals
carry one such run (v2i codes 8 to 15 on commit 351260f, the intdump on commit
15f2e99, whose loop bench at fast used the same fit run), and no rehearsal
has been run with the fix. At tt and slow the two rehearsals gave the same
model and loop figures.

Logic power from a dump that set nothing
----------------------------------------

The first power runs of the routed logic read the same figure with and
without the activity dump. OpenSTA takes a clock network pin's activity from
the SDC clock's period, not from the dump, so with the flow's constraints
loaded ``cnt_clk`` counted at 625 MHz and the ripple clocks as always running.
A dump of the top level alone annotated only the ports, because OpenSTA
matches dump variables to cell pins. The power session now defines one
virtual clock, so every pin takes its activity from the dump, the dump covers
the top's nets and every cell's ports, and the flow bench fails unless every
register clock pin and 99 % of all pins were annotated. Under cocotb's stock
Icarus runner ``$dumpfile`` wrote nothing, because the runner passes
``-none`` to vvp; the bench's runner passes ``-vcd`` instead. A gated clock
tree is deeper than the tree it branches from and can race in a netlist with
no delays, so the kit's flip-flop and latch models get 1 ps of delay in that
simulation and its outputs are compared with the RTL's on every cycle (Logic
document, section Power from activity).

KLU on the transistor run, not kept
-----------------------------------

On a 100 ns piece of the transistor deck the KLU solver ran about a fifth
faster than ngspice's default Sparse solver, once the ``.ic v(vdd)`` line was
left out (KLU cannot add the matrix element of a net held only by voltage
sources). In the loop bench at tt its divided edges had drifted by up to
0.25 ps by the pause, which moved the closing error by 1.1 ps and the 50 MHz
spur from -59.53 to -61.28 dBc, and the bench was no faster on a shared
machine. The transistor run keeps the default solver (Loop benches document,
section Length of the transistor run).

Fast-start timer never reset
----------------------------

The bias's 1.5 pF timer capacitor was only ever charged. In a supply dip to
1.0 V it was held near 1.05 V, above its inverter's threshold, so the filter
bypass did not fire, and ``vbt``, pulled up with the supply by its reservoir,
relaxed through 1 Mohm across band search and the DAC preset: 89 to 441 MHz
of ring frequency off when band search would start (bias bench on commit
e623dfc with the restart cases, schematic, every corner and the temperature
extremes of slow and fast). After 10 us at 0 V the capacitor kept about
0.5 V and the bypass was cut short, 20 MHz off at slow and -40 °C. The
start-up node of the beta multiplier cannot see the dip, because its lvt
mirror keeps running at 1.0 V; the ``vbt`` leg is what drops out. A
quarter-size copy of the ``vbt`` diode against a fifth of the summing current
now holds the timer at 0 V while the leg is down, and the restart cases read
at most 0.14 MHz (Bias document).

A planted fault refitted every deck
-----------------------------------

Fit runs were keyed on the whole netlist and every circuit source, and a
fault's bench runs kept a store of their own, so the planted mixer fault
refitted all 44 fit runs of the model bench at each corner (614 s of
processor time at tt, ``signoff sim`` on commit e623dfc with the patch
applied). Fits are now keyed on the subcircuits that each run's decks
instantiate, with their children, and a fault's run reads the store of the
sign-off run that encloses it. Under the same fault the model bench at tt made
23 of its 44 fit runs, in 273 s of processor time (Block-bench fits document).

The v2i is not a constant current
---------------------------------

The ring and DAC fit decks held the muted mixer, the amplifier and the v2i
only for the v2i's output current at gain 16. A held current standing in for
it must follow the control voltage, because at tt that output falls about
2.6 uA per volt and crosses zero near 0.73 V. Single-device tails left the
band frequencies up to 300 ppm high, and without the switched rows' drains
on ``ctl`` they were still up to 190 ppm high. Mirrors from the bias with the
v2i's own tail stacks, loads and output rows, switched rows included, give
the band frequencies within 20 ppm and the gains within 0.013 % at tt, slow
and fast (bands 0, 3, 8 and 15). The model's bandwidth and peaking react to
such changes: raising the fitted band frequencies by 10 ppm alone moved the
peaking at N = 16 from 0.55 to 0.46 dB and the bandwidth by 0.5 %, so model
figures compared across fit changes carry that spread.

Divider flip-flops raced
------------------------

In the TSPC divide-by-4/5/6 the second flip-flop's input ``q0b`` changed while
that flip-flop was still evaluating the same edge, and in each divide-by-2
the fed-back ``y`` started rising before ``n2`` had settled (-2.6 ps of race
margin at tt, div2 bench with its race run). The simulator's step decided the
outcome. At fs, 1.71 V, 125 °C the divide-by-4/5/6's dynamic nodes also leaked
within half a counter period below about 0.5 GHz input and it divided by 3.
The divide-by-4/5/6 is now made of static C2MOS flip-flops and each
divide-by-2 is fed back from ``qb``, two inverters later. In the first static
version a slave opened on ``ckb`` one inverter before ``ck`` shut the next
master, so ``q0b`` left its rail only 8 ps after ``ck`` settled at tt, and
``q2`` taken from the slave node moved ``d0`` only 38 ps after ``ck`` at fast.
Two-inverter hold delays on ``d1`` and ``d2`` and ``q2`` through an inverter
give at least 59.9 ps of margin at every corner and crossing (Dividers
document, section Results).

Unequal reference loads, and the detector zero they hid
-------------------------------------------------------

``refo`` clocked the intdump, the comparator and the logic on top of one
mixer gate, while ``refo_b`` drove only the other gate, so ``refo_b`` led by
74 to 103 ps (refbuf bench with the top's loads, schematic, commit e623dfc,
corners and crossings). A clock output of its own, ``refc``, now drives the
integral path and the logic, and ``refo`` and ``refo_b`` each drive one mixer
gate and equal wire. With equal edges ``detector_zero`` read +15.6 to +32.8 ps
(commit b62d622): the old skew had been cancelling the mixer's own lag, in
which the reference pair switches after the quad because its current must
first settle the quad's common-source node. A 2 by 2 um MIM capacitor on each
quad gate brings the zero to -4.7 to +12.5 ps at the corners and crossings.
With the lighter loads the true branch's 0.5/1.2 um inverter left the falling
edges 11 to 13 ps apart, and it is now 0.52/1.6 um. Weak cross-coupled
inverters on the internal node pair or on the outputs gave 20 to 27 ps and 8
to 14 ps and were not kept (Reference buffer document).

The sign-off's time, brought under 30 minutes
---------------------------------------------

The rehearsals on commits 351260f and 15f2e99 took 59.4 and 64.1 minutes on
this 8-core machine with nothing else running, and the landed run of an
earlier release 107 minutes. The planted mixer fault refitted every deck of
the model bench at three corners, and the loop benches' transistor runs and
the count-settling deck ran against many other simulations. The fits are now
keyed on the blocks that each deck holds and a fault's run reads the
enclosing run's store, the ring and DAC fit decks take the v2i's current from
bias mirrors, the fit transients and the count-settling deck run on KLU, and
the transistor run's spur window is 13 cycles. The rehearsal on commit
bc9da2d took 1660 s (27.7 minutes): spec 1413 s, faults 196 s, loop benches
13 to 16 minutes a corner, load average 1.08 at its start and 6.22 at its end.
How much of the gain is the fits' keys and how much a machine under less load
than in the earlier rehearsals was not measured apart.

Jitter, the fourth attempt: area and power on the ring
------------------------------------------------------

The plan's sizes came first (commit 2cad0be): every device of the ring, its
control mirror, the bias's ring leg, the DAC, the v2i and the output buffer's
taps twice as wide with twice the current and band capacitance, and the
control diode, the ``vpg`` leg and the stage starving devices 2.5 times wider
and longer, all at 0.75 um. The ring stopped being starved. On the schematic
at tt band 0 ran at 3.3 to 3.5 GHz and band 15 at code 0 at 1.14 GHz, and the
whole DAC moved band 0 by 7 % where it had moved it by 30 % (ring bench). A
deck of the ring alone with a held control current gave the same with the
starving devices' junctions removed (3.17 GHz at band 0) and with 20 pF on
``ctl`` and ``vpg`` (3.29 GHz), so it is the channel of the long starving
device that hangs on the stage's supply node, a reservoir that feeds each
edge. At 0.45 um the ring still ran a third fast (2.36 GHz). Not kept.

A long diode against short stages was the other way, and it was not built.
With the diode and the ``vpg`` leg at 0.75 um and the stages at 0.3 um, the
stage nmos took 0.54, 0.63 and 0.72 of its copy's current at -40, 27 and
125 °C at tt (operating point of the mirror alone), a third of drift where
the DAC span holds about a third of the ring's current.

The built version keeps the stages' starving devices single and 0.3 um long
at twice their width, and makes the control diode, the ``vpg`` leg's nmos and
its pmos diode stacks of three 0.3 um units in series, each unit 3.66 times
wider than one device, nine times the gate area. The stack keeps the short
device's threshold, so the stage nmos's share moved only from 1.30 to 1.35 of
the stack's current from -40 to 125 °C, and within 1 % from ss to ff. The
diode's noise voltage fell 12 dB at 10 kHz against the single device. The
ring alone ran within 0.5 % of the plain twice-scaled ring at bands 0 and 15.
The model bench on the schematic ring read 6.56 ps at tt and 6.29 ps at slow
(ring stages 3.9, control node 3.3, detector 3.8, v2i 1.0 and DAC 0.7 ps at
tt), but the peaking rose to 1.15 and 1.20 dB and the trimmed bandwidth to
3.75 and 3.82 MHz against 3.75 (next note).

Peaking and bandwidth from the lower jitter
-------------------------------------------

The comparator acts as a gain of sqrt(2/pi) over the rms of its input, so when
the jitter fell from 16 to 6.5 ps the integral path's gain rose about 2.5
times. With the last accumulator step at 1/32 LSB the model read 1.20 dB of
peaking and 3.82 MHz of trimmed bandwidth at slow and N = 20. At 1/64 LSB it
read 0.64 dB and 3.43 MHz, with a limit cycle of 0.90 ps and 6.93 ps of jitter
(model runs on the slow fit of the schematic ring). A code lead of one step
instead of two gave 1.26 dB and 3.57 MHz. The logic's last step is now
1/64 LSB, with 11 integer and 7 fraction bits.

The doubled mixer tail, not kept
--------------------------------

The mixer's tail was doubled and its loads halved to lower the detector's
noise (tail 32 units, trim cells 6, 0.86 kohm loads, pairs and drivers twice
as wide). Kpd held within 0.5 % and the trim step within 2.7 %, but the
detector's share of the jitter fell only from 5.55 to 5.46 ps at fast and from
3.68 to 3.62 ps at tt (model bench). The fit's detector noise run holds the
mixer in one switch state, so the whole tail current, with the bias's noise
on ``vbn``, lands in one load: the bias gives 94 % of that noise at fast, and
units times gm times load is unchanged by the doubling. The change cost
0.42 mW and moved ``detector_zero`` to -14.1 and +14.1 ps at slow and fast
with the quad MIM at 2 by 6 um. It was not kept. In lock the switching mixer
should cancel most of the tail's low-frequency noise, so the fit probably
overstates the detector's share.

Fit runs stopped by a time step too small
-----------------------------------------

On the scaled circuits two fit transients stopped with "timestep too small":
a ring band run at fast at its very last time point, on a step of 2e-23 s at
a breakpoint of its sources, and the v2i's gain run at fast at 14.2 us. Both
ran through when the same deck was run by hand with the KLU solver left out,
and the band run also with KLU when the run went half a nanosecond past its
sources' last breakpoint. The band runs now end 0.5 ns after their last
window, and every fit transient uses the default solver again.

The v2i's gain steps after its degeneration was halved
------------------------------------------------------

The v2i was first scaled by halving the length of each degeneration
resistor. The kit's ``res_high_po`` keeps its contact resistance at any
length, so a half-length resistor gave 8.15 kohm where 7.67 kohm was wanted,
the ratio between the fixed ends and the switched segments moved, and
``v2i_step_low`` read 4.05 % at slow and -40 °C against 5 % (.ci/run
rehearsal on commit 7a8991f, schematic). The kit's resistor also ignores
``m`` and ``mult`` on its instance (operating point of one resistor alone).
Every degeneration resistor is now a pair of the original resistors in
parallel.

The whole loop out of memory
----------------------------

With the lock window opened on balanced decisions, the whole-loop bench's
loop run grew from 2.1 to 4.9 us. It kept every node of the top, which took
7.9 GB a corner, and ``make whole-loop`` runs the three corners side by side
on a machine with 23 GB: the kernel ended the slow and fast runs' ngspice.
The loop run now saves only the vectors it writes and the supply currents it
measures (``.save``). The whole loop has not been run again since.

DAC lines beyond a subcircuit's 99th port
-----------------------------------------

The first netlist of the split DAC gave it one subcircuit of 144 ports, 12
coarse lines and their complements, 128 tracking lines and their
complements, then ``iout``, ``vbt``, ``vdd`` and ``vss``. At tt with every
tracking cell switched on it delivered 0.2 nA, and every source's supply node
sat near 0.59 V. ngspice-45 leaves every port at position 100 or beyond of a
subcircuit unconnected when that port reaches a kit device, and prints
nothing: a subcircuit holding one kit nfet read its current with the
supply on port 99 and none with the supply on port 100, while the same
subcircuit with plain resistors or a level-1 MOSFET worked at 110 ports
(hand decks, ngspice-45, kit models at tt). The 140 registered lines
therefore cannot pass through the analog top either, which has 36 ports
besides the DAC. The DAC is now its coarse part (18 ports) and two cells of
32 tracking cells (68 ports each), instantiated beside the analog top, which
gives the level above ``vbt`` as a port. No subcircuit of the design has more
than 99 ports.

Binary integral DAC at a mismatched carry
-----------------------------------------

The binary DAC compared, at every carry, a group of coarse units with the sum
of all the bits below it, and its bench swept nominal devices only. Run with
the kit's five fixed-seed mismatch samples at tt (DAC bench on commit
b74e5d6, schematic, bias and DAC, output held at 0.8 V), it read a largest
DNL of 5.4 to 44 LSB, and four of the five samples were not monotonic: sample
5 stepped +29.4 LSB into code 512 and -43.2 LSB into code 1024. The model on
the binary DAC's fit at tt, given sample 5's current at every code and its
lock held across the 511 to 512 carry (N = 24), gave a limit cycle of 25.6 ps
rms, 5.26 dB of peaking and 26.3 ps of jitter against 12 ps. A slow drift
across the backward carry at 1024 made the code jump by 44 codes, with a
321 ps excursion of the divided edge against the lock window's 100 ps. The
DAC is now a coarse part of 32-LSB steps and 64 one-LSB tracking cells
switched as a thermometer code and re-centred by the logic (Oscillator
document, section DAC), and a row holds the largest and smallest tracking
step over five mismatch samples at tt, slow and fast.

Matched groups given m without mult
-----------------------------------

The kit's threshold mismatch term divides by the square root of l, w and the
``mult`` parameter. The binary DAC gave its multi-unit sources ``m`` alone, so
a group of 64 units drew one unit's threshold error for the whole group and
its carries erred by far more than 64 separate units would. With ``mult`` set
like ``m`` on the same DAC the largest DNL of the five samples fell from 5.4
to 44 LSB to 4.3 to 6.9 LSB, still four of five not monotonic (the same
bench, run by hand on a copy). Every matched device of the new DAC carries
``mult`` equal to ``m``, and so do the held-code mirrors written in decks.

DAC lines through the co-simulation shim
----------------------------------------

ngspice's Verilator shim (``vlnggen``) handles a port of at most 64 bits and
reads each bit through a mask of type ``int``. A 156-bit response port did
not compile, and a port of 33 to 64 bits would read wrong bits. The
co-simulation wrapper returns its outputs as six 26-bit words, which the
shim lists in the order they are declared.

Spread of the DAC lines in the flow
-----------------------------------

The first routed logic with the 140 DAC lines put the lines whose reset value
is 1 on set flip-flops and the others on reset flip-flops, whose
clock-to-output delays differ by about 0.4 ns at the slow Liberty corner, and
the ports took a slow delay cell that repair upsized on some lines only. The
lines' arrival times spread over 538 ps at the slow corner. The lines now
take no reset, so that all of them are one kind of flip-flop, every port has
one ``buf_4``, and the flow holds every line 0.5 to 3.5 ns after the edge:
198 ps at the slow corner and 66 ps at the fast one (flow bench, routed
netlist). Clock-gating the lines by coarse code and by groups of eight cells
took the gates' enables through the split in one cycle and missed setup by
2.5 ns at the slow corner, so the lines run on the ungated clock. With the
140 flip-flops added, detailed placement after the clock tree left six cells
unplaced at 35 % utilization, and the flow now runs at 30 %.

Re-centring at the middle half's edges
--------------------------------------

The plan re-centred the tracking code when it left its middle half, 16 to 48,
and moved it back by 32, which lands it two codes inside the other edge. A
coarse step whose error exceeds those two codes would then re-centre the
locked code to and fro (worked by hand): after a re-centring up with a
current e LSB too high, the loop walks the code down by about e, below 16,
re-centres down, loses the error, walks up again and re-centres up, for as
long as the drift holds the lock there. The kit's samples give coarse step
errors up to 5.2 LSB (DAC bench, five samples, tt, slow and fast). The logic
bench's drift cases on the first split re-centred three times a boundary on
the 1/8 LSB step and once on the 1/64 LSB step. The logic now re-centres
when the tracking code leaves 8 to 56, and the 32 codes of the move land it
in the middle half, 17 codes from the edge that would undo it.

A band-boundary case that placed its targets from the fitted table
------------------------------------------------------------------

The logic bench's band-boundary cases place each target a quarter of the
band step (at most 1.5 %) either side of the frequency midway between two
bands at mid-code, read from the fit's band table. With the quad held, the
v2i's offset current moves the plant's frequency from that table, by 0.32 %
at fast on the fits of this release, so the case beside bands 14 and 15 at
fast sat 0.45 % from the boundary, within about 1.7 counts of a 32-cycle
count, and band search kept band 15 where band 14 was nearer. The cases now
place their targets from the plant's own frequencies at mid-code with the
quad held.

Co-simulation lines written to a VCD file
-----------------------------------------

The loop runs read the DAC code back from the logic's own outputs, which
ngspice writes to a VCD file with ``eprvcd``. With the 140 DAC lines in one
file the first run wrote it empty, with the message "eprvcd currently limited
to 93 arguments". The lines now go into two files of 70, merged on their
common times, and every saved state is checked for a thermometer code and
inverse complements.

Held-code mirror without the output switches
--------------------------------------------

The first held-code mirror of the DAC drove ``ctl`` straight from its
sources, whose drains then sat at the control voltage, about 0.36 V above
those of the DAC's sources behind their switches. At code 1536 and tt it gave
304.86 uA where the DAC gave 303.13 uA, 0.57 % or about 8.6 LSB, and a count
1.35 MHz above the DAC's (count deck at band 5, one run each). The presets'
counts now drive ``ctl`` through a copy of the DAC's output switch on each
source, held on, which reads within 1 ppm of the DAC at codes 40 to 2047
(hand deck, tt, schematic). The fits' band runs steer their mirrors through
switches of their own.

Ring-alone loads left unscaled
------------------------------

When the output buffer was scaled for noise its tap and dummy inputs became
two devices each, but the ring's sign-off bench kept single devices. With the
new DAC's full-scale leg it read 1.839 GHz against the ring deck's 1.781 GHz
at tt; with the buffer's inputs as built it reads 1.757 GHz (ring bench of
the ring's configuration, extracted ring).

Re-centring glitch at the largest carry
---------------------------------------

A re-centring across coarse 31 to 32 turns bit 5 on and bits 0 to 4 off on
one edge. While the coarse lines are skewed among themselves the coarse code
reads 63 or 0, about ±1024 LSB, and the ring gains or loses about 0.2 ps of
output phase for every ps of that skew (DAC-and-ring deck at tt, extracted
ring). Three attempts were made to bring the coarse lines' own spread within
the roughly 35 ps that the row ``dac_recentre_phase`` (10 ps) needs:

* The coarse lines' 12 pins placed as one group: 124 ps at ss_100C_1v60.
* Their flip-flops and port buffers also placed as one cluster beside the
  pins: 94.7 ps at the slow corner and 46.8 ps at the fast one (kept). The
  deck then reads 25.1, 19.3 and 24.8 ps at tt, slow and fast. Marking the
  cluster dont_touch before the clock tree stopped the flow with ODB-0370,
  because the tree builder reconnects every sink's clock pin.
* The 12 flip-flops given no load but their port buffer (the split reads its
  own copy of the coarse code), moved onto one clock leaf after the tree and
  held at one size: 52.3 ps at the slow corner and 30.2 ps at the fast one,
  and 14.7 ps of phase at tt with the deck's coarse skew at 60 ps. The same
  run spread all 140 lines over 259 ps, beyond the row ``dac_line_skew``'s
  250 ps, and raised the logic's power in lock to 2.05 mW, so it was not
  kept.

The row stays open. Aligning the coarse lines as a group needs either one
register stage beside the DAC with matched buffers, or a coarse part that a
re-centring changes by one unit (unary), which would leave only the group
skew's glitch of about 1.4 ps.
