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
