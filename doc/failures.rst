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
