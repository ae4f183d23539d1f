Logic
=====

The logic calibrates the oscillator by counting it, then closes the integral
path and watches the lock. It is synthesisable SystemVerilog in ``rtl/``, one
module a file, with ``mixlock_ctrl`` as its top. Everything runs on the
reference clock (``clk``, 50 MHz) except the front end of the frequency
counter, which runs on ``cnt_clk`` (VCO/4, up to about 500 MHz).

============= ==================================================================
Module        Function
============= ==================================================================
mixlock_ctrl  top: reset synchroniser, code sources, decision capture
regs          register block on the APB-style port
sequencer     calibration steps, band search, DAC preset arithmetic
freq_counter  count window on ``clk``, prescaled counter on ``cnt_clk``
divider       restoring divider, one quotient bit a cycle
gain_trim     gain code from the trim count difference
accumulator   integral accumulator with its sigma-delta
lock_detect   lock and loss of lock from 64-cycle counts
clock_gate    clock gate of the sequencer's calibration registers
mixlock_cosim wrapper for ngspice ``d_cosim`` (not part of the design)
============= ==================================================================

``rst_n`` resets the logic asynchronously. Its release is synchronised by two
flip-flops, so the logic leaves reset on the second rising ``clk`` edge after
``rst_n`` rises. The ``cnt_clk`` flip-flops take the same synchronised reset,
and because the count gate is low when it is released they hold their reset
values whatever ``cnt_clk`` does at that moment.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir.
     - Function
   * - clk
     - in
     - reference clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - psel, penable, pwrite, paddr[3:0], pwdata[15:0]
     - in
     - register port
   * - prdata[15:0]
     - out
     - read data
   * - cmp
     - in
     - comparator decision, 1 when the divided clock lags quadrature, raises the DAC code and the frequency
   * - cnt_clk
     - in
     - VCO/4 for the frequency counter
   * - band[3:0]
     - out
     - ring band, 0 fastest
   * - dac_coarse[5:0], dac_coarse_b[5:0]
     - out
     - integral DAC coarse code in steps of 32 LSB, and its complement
   * - dac_track[63:0], dac_track_b[63:0]
     - out
     - integral DAC tracking cells as a thermometer code (cells 0 to track - 1 high), and its complement
   * - gain[4:0]
     - out
     - v2i gain code, about 7 % of Gm a code
   * - nsel[1:0]
     - out
     - 0, 1, 2 divide by 4, 5, 6 after the two divide-by-2 stages (N = 16, 20, 24)
   * - mute
     - out
     - holds the mixer quad
   * - trim_test[1:0]
     - out
     - 00 off, 01 plus, 10 minus (bit 0 drives ``trim_p``, bit 1 ``trim_m``)
   * - locked, cal_fail
     - out
     - status

Registers
---------

The register port follows APB timing without wait states. A write takes a
setup cycle (``psel`` high, ``penable`` low) and an access cycle (both high),
and takes effect on the rising edge that ends the access cycle. ``prdata``
follows ``paddr`` combinationally and is valid during the access cycle. Each
register is 16 bits wide. Bits not listed and addresses 9 to 15 read as 0 and
ignore writes.

======= ======== ========= ====== ====== ===================================================
Address Register Bits      Access Reset  Function
======= ======== ========= ====== ====== ===================================================
0x0     control  0         RW     0      track: 1 enters the track state with the band,
                                         dac and gain registers and stops any calibration,
                                         0 leaves it
0x0     control  1         W      0      calibrate: 1 restarts calibration from start-up
                                         when bit 0 is written 0 in the same write, reads 0
0x0     control  2         RW     1      fine_step: last accumulator step 0 = 1/8 LSB,
                                         1 = 1/64 LSB
0x1     band     3:0       RW     0      band code for the track state
0x2     dac      10:0      RW     1024   DAC code for the track state (accumulator preset)
0x3     gain     4:0       RW     16     gain code for the track state
0x4     nsel     1:0       RW     2      divider ratio, a write of 3 is ignored
0x5     status   0         RO     0      locked
0x5     status   1         RO     0      cal_fail
0x5     status   2         RO     0      busy (states 1 to 12)
0x5     status   3         RO     0      lost: loss of lock seen since the last write of
                                         control with bit 0 or bit 1 set
0x5     status   7:4       RO     0      sequencer state
0x6     code     10:0      RO            DAC code as driven on ``dac``
0x7     result   3:0, 8:4  RO     0      band and gain chosen by the last calibration
0x8     count    12:0      RO     0      last finished count
======= ======== ========= ====== ====== ===================================================

The sequencer state reads as follows.

===== =========== ============================================================
State Name        Action
===== =========== ============================================================
0     idle        muted, codes from the registers
1     startup     64 cycles, muted
2     band        binary search, four counts of 32 cycles
3     neighbour   count of the neighbouring band, 32 cycles
4     preset_low  count at DAC code 512, 128 cycles
5     preset_high count at DAC code 1536, 128 cycles
6     interpolate division for the preset code
7     trim_plus   count with ``trim_test`` plus, 256 cycles
8     trim_minus  count with ``trim_test`` minus, 256 cycles
9     trim_code   gain code from the table
10    final       count at the new gain, 256 cycles, entered twice
11    correct     division for the code correction, entered twice
12    close       accumulator loaded with the corrected code
13    lock        loop closed, 64-cycle lock counts
14    fail        cal_fail, muted, codes held
15    track       loop closed on the register codes, 64-cycle lock counts
===== =========== ============================================================

Calibration sequence
--------------------

After reset the sequencer spends one cycle in idle and starts calibration by
itself. A write of calibrate starts it again from start-up, from any state.
The nsel register is read when band search starts, and that ratio is driven
on ``nsel`` until the next calibration or the track state. During calibration
``mute`` is 1 and ``trim_test`` is 00 except in the two trim counts.

Every count compares with the target N·W/4 for a window of W reference
cycles, which is (4 + nsel)·W. A count starts on the first cycle of its step
and takes W + 10 cycles: 4 cycles for the codes to settle before the gate
opens, W with the gate open, 4 for the result to return, and 2 of hand-over.
Each step of the sequence lasts as follows.

================================ ============================ ======== ========
Step                             Counts                       Cycles   Time
================================ ============================ ======== ========
start-up                         none                         64       1.28 us
band search                      4 × W = 32, then 1 × W = 32  210      4.20 us
DAC preset                       2 × W = 128, then division   301      6.02 us
gain trim                        2 × W = 256, then table      564      11.28 us
final counts and corrections     2 × (W = 256, then division) 582      11.64 us
close                            none                         1        0.02 us
total to closing                                              1722     34.44 us
first lock count                 1 × W = 64                   74       1.48 us
================================ ============================ ======== ========

The cycle counts were read from the state changes of ``sequencer_tb``
(RTL simulation in Icarus with the testbench's behavioural oscillator). In
the same run the loop closed 34.48 us after ``rst_n`` rose and ``locked``
rose at 35.98 us.

Band search
   The search starts at band 8 and DAC code 1024 with gain 16, and decides
   one band bit a count, from bit 3 down. A bit stays set when the count is
   above the target, because the ring is then too fast and needs a higher
   band. The last band counted (the candidate) lies next to the target. If
   its count was at or below the target the band one lower is counted,
   otherwise the band one higher. The band whose count is nearer the target
   is kept, and the candidate on a tie. When the candidate is band 15 and
   still counts above the target there is no neighbour to count, and band 15
   is kept.

DAC preset
   Counts are taken at codes 512 and 1536 over 128 cycles (C_low and
   C_high). The preset code is 512 + round((T - C_low)·1024/(C_high -
   C_low)), computed by a 24-cycle restoring division. If C_high is not
   above C_low, or the code falls outside 0 to 2047, no band brings the
   target within the DAC span: ``cal_fail`` is set and the sequencer stops in
   state 14, muted, with the codes of the last count held.

Gain trim
   At the preset code and gain 16 two counts of 256 cycles are taken with
   ``trim_test`` plus and minus, and D is their difference (plus - minus).
   The wanted difference is D_N = 2·0.21·N·2.2 MHz·256·20 ns/4, about
   1.18·N counts (18.9, 23.7 and 28.4). The gain code is
   16 + round(ln(D_N/D)/ln 1.07), clamped to 0 to 31. It is found as the
   number of thresholds D_N·1.07^(16.5 - i), i = 1 to 31, that lie above D,
   one comparison a cycle. The thresholds are held in 1/128 of a count in a
   table generated by ``rtl/gain_table.py``. A difference of 0 or below gives
   code 31.

Final counts and corrections
   Because the gain code moves the v2i's standing current, one more count of
   256 cycles is taken at the preset code and the new gain. The code is
   corrected by round((T - C)·512/(C_high - C_low)), the residual over the
   slope of the preset counts scaled to 256 cycles, and clamped to 0 to 2047.
   The count and the correction are then repeated once at the corrected code
   with the same slope, and a flag register tells the two rounds apart. The
   second round is needed because the ring's frequency is curved in the DAC
   code. The chord slope then differs from the local slope at the preset
   code, and a single correction overshoots the target where the curvature
   is largest, at the low end of the span at slow.

Close
   The accumulator is loaded with the corrected code, the loop is unmuted
   and the band and gain are written to the result register. A calibration
   that fails leaves the result register as it was.

Frequency counter
-----------------

The window gate is a ``clk`` flip-flop that stays high for exactly W cycles.
It crosses into ``cnt_clk`` through two flip-flops, and every rising
``cnt_clk`` edge at which the synchronised gate is high is counted. The
counter has three parts. A toggle stage on ``cnt_clk`` changes on every
counted edge, a 2-bit Johnson prescaler steps on every falling edge of the
toggle stage, and a 10-bit counter steps on every falling edge of the
prescaler's upper bit. The parts read together as a 13-bit count (10-bit
counter, Johnson state as 0 to 3, toggle), so one window can hold up to 8191
edges.

The toggle stage is the only flip-flop that runs at the ``cnt_clk`` rate, and
the two later stages ripple from it at 1/2 and 1/8 of that rate. The gate
stops the toggle stage, so the counter is never cleared. Its value is read on
``clk`` on the edge that opens the gate and again 4 cycles after the gate
closes, when the ripple has long settled, and the count is the difference of
the two modulo 8192. The gate is delayed equally at its opening and its
closing, so the count is N·W/4 within one for any phase of ``cnt_clk``.
The synchronised gate also returns to ``clk`` through two flip-flops. A window
in which it never came back reads 0, so a stopped ``cnt_clk`` reads 0 rather
than a stale value. The gate is low for at least 4 cycles between windows, and
an aborted window starts over.

The prescaler's two stages are clocked by flip-flop outputs. Static timing
needs them as generated clocks of ``cnt_clk`` divided by 2 (the toggle stage
output, ``counter.toggle``) and by 8 (``counter.johnson[1]``). Every path
between ``clk`` and the ``cnt_clk`` side is a synchroniser or a read of a
value that is still, and each has a bound of its own in the flow's
constraints (section Implementation, Exceptions).

Integral path
-------------

The comparator decides on the rising ``clk`` edge that closes an integration
half. The logic registers ``cmp`` on the following falling edge, and the
accumulator and the DAC lines change on the next rising edge, so a decision
reaches the DAC one reference period after the comparator made it. A change of ``cmp`` after a falling edge is not seen until the next
falling edge. Decisions are captured only while the loop is closed (states 13
and 15). The decision taken on the edge that closes the loop covers a muted
period and is discarded, so the first step comes two edges after closing.

The decision is captured half a cycle before the code must move. The
accumulator computes its next code for both outcomes in the full cycle, and
``dac_lines`` splits and decodes both into the DAC's lines, so the half cycle
from the falling-edge flip-flop holds only a last 2:1 selection. Every DAC
line and its complement is then a flip-flop of the same rising edge, without
reset, so that all 140 are one kind of flip-flop and switch together; while the
logic is held in reset the code is loaded on every edge, and the lines take
the split of the reset code on the first edge.

The code is split as the coarse code times 32 plus the tracking code. A load
(the preset, and the edges that close and open the loop) places the tracking
code in [16, 48) where the code allows: coarse = (code - 16) / 32, clipped to 0
to 63. On every other edge the tracking code follows the code at the coarse
code held, and when it leaves [8, 56] the coarse code moves one step towards it
and the tracking code moves back by 32. A step in lock therefore switches
one tracking line and its complement, and a re-centring switches the coarse
lines and 32 tracking cells on one edge, once per 32 codes of drift. The 17
codes between a re-centring and the one that would undo it exceed the largest
coarse step error (Design failures, "Re-centring at the middle half's
edges"). The register port still reads the 11-bit code.

The accumulator holds 11 integer and 7 fraction bits. It is loaded with the
preset code and a step of 1 LSB. Every decision adds or subtracts the step,
and the step halves at every change of sign of the decisions, down to 1/8 LSB
(1/64 LSB with fine_step, which is set at reset). Clearing fine_step returns
the step to 1/8 LSB at once. On the earlier ring the loop model showed 1.4 to
2.0 dB of jitter peaking with a last step of 1/8 LSB and 0.4 to 0.6 dB with
1/32 (model bench, tt and slow fits), so the fine step is the reset value.

The fine step was halved from 1/32 to 1/64 LSB when the ring was scaled for
noise. The comparator acts as a gain of sqrt(2/pi)/sigma, so the lower jitter
raised the integral path's gain about 2.5 times, and with 1/32 the loop model
read 1.20 dB of peaking and a trimmed bandwidth of 3.82 MHz against the
specification's 3.75 MHz. With 1/64 it read 3.43 MHz, 0.64 dB, a 0.90 ps
limit cycle and 6.93 ps of jitter (6.72 ps at 1/32). These are model figures
at slow and N = 20, from the fit of the model bench on this branch's
schematic ring.

A write to the control register sets fine_step from its bit 2, so a write
that enters the track state must carry bit 2 to keep the 1/64 step. The value
saturates at 0 and at 2047 + 127/128. A first-order sigma-delta adds a 7-bit
residue to the value every cycle. The DAC code is the integer part of that
sum, saturated at 2047 and held at 0 where the sum would fall below it, and
the residue its fraction. With the fraction held, the sum of the DAC codes
over any 128 cycles equals the accumulator value in units of 1/128 LSB.

In a cycle that takes a decision the sigma-delta is given the value plus two
steps in the decision's direction, so the code leads the value by twice the
current step (2 LSB at first, 1/32 LSB at the 1/64 step). A cycle without a
decision gives it the value alone. The lead is a proportional term in the
integral path. Without it, each halving of the step leaves the overshoot of
the larger step to be walked back at half the rate, and the runs of one sign
grow to 12 to 19 decisions for about 100 cycles after the loop closes. With
it, every 20-cycle window from cycle 40 on holds 30 to 70 % up decisions in
the model without noise (Design failures, integral path hunting through the
lock window).

Lock and loss of lock
---------------------

While the loop is closed the counter runs 64-cycle windows back to back, one
every 74 cycles. The loop is locked from the first window whose count is
within one of the target. Once locked, loss of lock is declared when the
accumulator's integer part sits at 0 or 2047, or when two windows in a row
miss the target by more than two counts. A window that misses by two counts
or less breaks a run of misses. Loss only clears ``locked`` and sets the lost
bit of the status register. It never restarts calibration, and a later window
within one count sets ``locked`` again. Leaving the closed states clears
``locked`` without setting lost.

Clock gating
------------

The sequencer's calibration registers, with the divider and the gain search,
run on a gated copy of ``clk`` (``calibration.datapath_clk``). The gate is
open in states 1 to 12, and on the edge where a calibrate write, a track
write that clears ``trim_test`` or the start after reset loads them. In lock,
fail, idle and track these 185 flip-flops hold their values and their clock
tree is still. The sequencer's state, its count request and the pending start
stay on ``clk``, because the sequencer starts the lock counts in states 13
and 15. A division or gain search cut short by a track write resumes with the
next calibration and ends within its 64-cycle start-up, before any state
reads it.

``clock_gate`` is a latch and an AND gate in simulation. The flow defines
``OPENROAD_CLKGATE``, and the platform's map file then places
``sky130_fd_sc_hd__dlclkp_1``, whose enable is timed like any other path.

The counter's front end on ``cnt_clk`` is not gated. In lock its gate is open
for 64 of every 74 cycles, so stopping ``cnt_clk`` outside counts would save
at most about a seventh of that clock tree's 0.15 mW at the slow corner
(section Implementation, Power from activity).

Track state
-----------

Writing 1 to the track bit enters the track state on the edge that ends the
access cycle, from any state, and stops any count in progress. In the track
state ``band``, ``gain`` and ``nsel`` come from their registers, ``mute`` is
0, and the accumulator starts from the dac register with a step of 1 LSB. The
accumulator is loaded on the entry edge itself, so ``dac`` does not move when
the state is entered. No calibration step runs while the track bit is 1, and
a calibrate write that also writes the track bit as 1 is ignored. The lock
detector runs as after a calibration, with the target taken from the nsel
register.

Writing 0 to the track bit leaves the track state on the same edge. The
logic mutes, restores the dac register's code and waits in idle until
calibrate is written.

Co-simulation wrapper
---------------------

The loop run uses ``mixlock_cosim``, compiled by Verilator through
``ngspice vlnggen`` for the ngspice ``d_cosim`` model. The wrapper has one
input vector and six output words, declared in the order of the deck's
lists. Port 0 of a ``d_cosim`` list is the top bit of the first vector. ``cnt_clk`` is tied low
inside the wrapper, so lock counts read 0 and ``locked`` stays 0 in the loop
run.

========== ============ ==============================
d_cosim    stimulus     Input
========== ============ ==============================
0          24           ref
1          23           rst_n
2          22           cmp
3 to 6     21 to 18     preset band[3] to band[0]
7 to 17    17 to 7      preset dac[10] to dac[0]
18 to 22   6 to 2       preset gain[4] to gain[0]
23, 24     1, 0         preset nsel[1], nsel[0]
========== ============ ==============================

The outputs are six 26-bit words, ``response_0`` to ``response_5``, because
vlnggen handles a port of at most 64 bits and reads its bits through a mask
of type ``int`` (Design failures, "DAC lines through the co-simulation
shim"). vlnggen lists them in the order they are declared, and together they
hold, from the top bit of ``response_0``:

==================================== ================================
Bits of the joined words (top first)  Output
==================================== ================================
155 to 152                           band[3] to band[0]
151 to 146                           dac_coarse[5] to dac_coarse[0]
145 to 140                           dac_coarse_b[5] to dac_coarse_b[0]
139 to 76                            dac_track[63] to dac_track[0]
75 to 12                             dac_track_b[63] to dac_track_b[0]
11 to 7                              gain[4] to gain[0]
6, 5                                 nsel[1], nsel[0]
4                                    mute
3, 2                                 trim_test[1], trim_test[0]
1                                    tracking (track bit)
0                                    decision (captured ``cmp``)
==================================== ================================

After reset the wrapper writes band, dac, gain and nsel from the preset
inputs (the DAC's lines from the load split of the preset code) and then writes 0x0005 to the control register (track and fine_step),
through the register port. The first
write starts on the second rising edge after ``rst_n`` rises and each write
takes two cycles, so ``tracking`` rises on the 12th rising edge after the
release. The first decision is taken on the 13th edge, captured on its
falling edge, and reaches the DAC's lines on the 14th. Until ``tracking`` rises the
preset inputs drive the codes, so the ring runs at its preset frequency from
the start, while the logic behind them is in its start-up step.

The library is built from the project root with ``make cosim``, which runs
``ngspice vlnggen`` on the wrapper and the logic in ``build/cosim`` and renames
the result to ``mixlock_cosim.so``. vlnggen names the library after a ``.v``
source and writes ``.so`` when all sources are ``.sv``, hence the rename. It
exits with 0 even when Verilator fails, so the missing file is what stops the
build. ``d_cosim`` opens the library relative to the directory ngspice runs
in. Bridges and the model need their delays set (10 ps in the smoke deck),
because XSPICE defaults to 1 ns.

Verification
------------

``tests/test_rtl.py`` runs every testbench below in Icarus
(``iverilog -g2012``), ``verilator --lint-only -Wall`` on both tops, a Yosys
synthesis of ``mixlock_ctrl`` read through ``read_slang``, the reset test
again on the netlist of that synthesis (Yosys generic cells), the check that
the gain table in ``rtl/gain_trim.sv`` matches its generator, and the smoke
deck.
``make lint`` runs the same lint, table check and synthesis.

=================================== ============================================
Testbench                           Checks
=================================== ============================================
tests/rtl/accumulator_tb.sv         preset load, whole steps until the first
                                    reversal, halving to 1/8 and to 1/64 LSB,
                                    return from 1/64 to 1/8, sigma-delta sum
                                    over 128 cycles after 24 random decision
                                    runs, saturation and end flag at both
                                    ends, polarity
tests/rtl/accumulator_trace_tb.sv   DAC code every cycle for a seeded list of
                                    loads and decisions, compared with the
                                    loop model's ``Accumulator`` clock for
                                    clock in both step sizes and at both
                                    ends (tests/test_rtl.py)
tests/rtl/freq_counter_tb.sv        N·W/4 within one for N = 16, 20, 24,
                                    24.37, 33.3 and every window, 6 random
                                    ``cnt_clk`` phases each; 2560 within one
                                    at 500 MHz over 256 cycles (13 bits);
                                    gate length; abort and restart; a stopped
                                    ``cnt_clk`` reads 0
tests/rtl/gain_trim_tb.sv           gain code against the formula for every
                                    difference from -5 to 400 at N = 16, 20,
                                    24
tests/rtl/regs_tb.sv                reset values, widths, nsel 3 refused,
                                    read-only and unlisted addresses, track
                                    written in start-up stops calibration
                                    before any count, track entry and exit,
                                    decision capture edge and first step,
                                    half step at reversal, calibrate reads 0
                                    and restarts, track during band search
tests/rtl/sequencer_tb.sv           calibration from reset at N = 24, then at
                                    N = 20 and 16, on a behavioural ring
                                    (order of steps, muting,
                                    ``trim_test`` in the trim counts only, band,
                                    gain against the measured difference,
                                    preset within 1.5 MHz, lock, result and
                                    status registers), loss of lock with no
                                    recalibration, ``cal_fail`` with a ring too
                                    slow and too fast for every band, track
                                    written in the trim, no edge of the gated
                                    calibration clock over 200 cycles of lock
                                    and of the track state
tests/rtl/reset_tb.sv               every output bit of ``mixlock_ctrl`` for
                                    x or z over 200 cycles after the release
                                    synchroniser, with ``paddr`` stepping
                                    through every address; prints
                                    ``unknown_outputs = N``
tests/cases/cosim_smoke.sp          the library in ngspice: preset writes,
                                    track entry on the 12th edge, first
                                    capture and step, whole steps up and half
                                    steps down after the reversal, preset
                                    codes on the other outputs
=================================== ============================================

The behavioural ring of ``sequencer_tb`` runs at 1500 MHz - 45 MHz·band +
0.16 MHz·(dac - 1024) + 0.5 MHz·(gain - 16), and ``trim_test`` moves it by
±8.46 MHz·1.07^(gain - 16). Its comparator returns 1 while the ring is below
N·50 MHz. The results of that run (RTL simulation in Icarus, neither model
nor schematic) were as follows.

=============================== ========== ========== ==========
Figure                          N = 24     N = 20     N = 16
=============================== ========== ========== ==========
band (expected)                 7 (7)      11 (11)    15 (15)
gain code                       20         16         14
gain code from the ideal step   20         17         14
DAC code at closing             1107       990        873
DAC code for the target         1105.2     992.8      874.0
frequency error at closing      0.28 MHz   -0.44 MHz  -0.16 MHz
loop closed after the start     34.48 us   34.42 us   33.58 us
locked after the start          35.98 us   35.92 us   35.08 us
=============================== ========== ========== ==========

The gain code must equal 16 + round(ln(D_N/D)/ln 1.07) for the difference D
that was counted, and lie within one code of the value for the ring's ideal
trim step. At N = 20 the counted difference was 23 against an ideal 21.7, so
the code is one below the ideal. Every frequency error at closing must lie
within 1.5 MHz and every closing within 40 us. At N = 16 band 15 still counts
above the target at mid-code, so no neighbour is counted. The start is the
release of ``rst_n`` for N = 24 and the calibrate write for the others.

Implementation
--------------

The logic is placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``) on the sky130hd platform, from the
sources of ``mixlock_ctrl`` down. The design configuration, the constraints,
the hook run after clock tree synthesis and the sign-off timing script are in
``flow/``. The flow bench (``python3 -m benches.flow``, ``make flow``) runs the
flow in its run folder under ``orfs/``, times the routed block again at each
Liberty corner in a session of its own, reads its power from simulated
activity, and prints the figures of the rows flow_routed, flow_setup,
flow_hold and logic_power_lock. A flow that stops, a report that is missing
or a line that cannot be read fails the bench.

============================== ================================================
Flow setting                   Value
============================== ================================================
front end                      slang (``SYNTH_HDL_FRONTEND``), ``SYNTH_ARGS`` =
                               ``-noabc``
clock gate                     ``VERILOG_DEFINES`` = ``-D OPENROAD_CLKGATE``, so
                               ``clock_gate`` becomes
                               ``sky130_fd_sc_hd__dlclkp_1``
floorplan                      35 % core utilisation, placement density 0.50,
                               3 free sites either side of every cell
corners repaired               ``CORNERS`` = slow fast, ss_100C_1v60 and
                               ff_n40C_1v95 of sky130_fd_sc_hd
hold margin                    0.1 ns
timing repair after the tree   in ``flow/post_cts.tcl``
                               (``SKIP_CTS_REPAIR_TIMING`` = 1)
detailed routing               seed 1, at most 64 iterations
threads                        2 (``NUM_CORES``), each holding one of the
                               machine's places
============================== ================================================

The floorplan is set for the router's time, not for area. The detailed
router's first three passes cover the whole block whatever the violations,
and its pin access, which runs once in global routing and again in detailed
routing, took as long as one of them on cells that abut. The padding halves
the pin access and shortens the passes.

Clocks
~~~~~~

============ ========================= ======= ===========================================
Clock        Source                    Period  Definition
============ ========================= ======= ===========================================
clk          port ``clk``              20 ns   the reference
cnt_clk      port ``cnt_clk``          1.6 ns  VCO/4, with margin over the ring's range
toggle_clk   ``counter.toggle`` output 3.2 ns  cnt_clk divided by 2
johnson_clk  ``counter.johnson[1]``    12.8 ns toggle_clk divided by 4, rising on a
             output                            falling edge of toggle
============ ========================= ======= ===========================================

The two ripple clocks are created only once the clock tree is built, because
the tree builder crashes on a generated clock at a register's output
(Design failures). The hook then reads the constraints again, propagates the
clocks and repairs setup and hold with them. Before the tree their registers
are unclocked, so placement does not see their paths, which are short.

Ports
~~~~~

Every input is driven by a ``sky130_fd_sc_hd__buf_2`` and every output loaded
with 10 fF. The register port, ``cmp`` and every output are timed against the
rising edge of ``clk`` with an external delay of 6 ns (30 % of the period) for
setup and 0 for hold. ``cmp`` is captured on the falling edge, so its 6 ns
leaves 4 ns inside the logic. ``cnt_clk`` is a clock, and ``rst_n`` is
asynchronous.

Exceptions
~~~~~~~~~~

The two sides of the counter are not declared asynchronous. Each crossing has
a bound of its own (``set_max_delay -ignore_clock_latency`` with its hold
check removed), so a new path between ``clk`` and the ``cnt_clk`` side is
timed as a synchronous path and fails.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Bound
     - Reason
   * - ``counter.gate``
     - ``counter.gate_sync[0]``
     - 1.6 ns
     - synchroniser input on ``cnt_clk``
   * - ``counter.gate_sync[1]``
     - ``counter.running_sync[0]``
     - 1.6 ns
     - synchroniser input on ``clk``
   * - ``counter.toggle``, ``counter.johnson``, ``counter.upper``, toggle_clk, johnson_clk
     - ``counter.start_value``, ``counter.count``
     - 20 ns
     - the count is read 4 cycles after the gate closes, or as it opens after at
       least 4 cycles closed, so it is static when read
   * - ``reset_sync[1]``
     - resets of ``counter.gate_sync``, ``counter.toggle``, ``counter.johnson``,
       ``counter.upper``
     - 20 ns
     - released with the gate closed, when their next state is their reset state
   * - ``rst_n``
     - resets of ``reset_sync``
     - 20 ns
     - asserts at any time, and ``reset_sync`` retimes its release

The count read also starts at the two ripple clocks, because the outputs of
``counter.toggle`` and ``counter.johnson[1]`` are clock sources and reach the
readers as data. The exceptions name register pins, since the flow names a
tie cell after the register it feeds and a cell pattern would take it in.
Every other path, the release of ``reset_n`` to the ``clk`` registers
included, is timed.

Timing at the corners
~~~~~~~~~~~~~~~~~~~~~

``flow/sta.tcl`` reads the routed database (``6_final.odb``) and the flow's
OpenRCX parasitics (``6_final.spef``) with one Liberty file, ss_100C_1v60 or
ff_n40C_1v95, because a generated clock's latency mixes corners in a session
that holds both. The constraints are read with the ripple clocks, clocks are
propagated, and a derate of 1.05 late and 0.95 early applies to cell and net
delays. The script prints the worst setup and hold slack, recovery and
removal included, and fails the bench when any register has no clock or
``check_setup`` reports an unconstrained endpoint, a loop or a clock without a
source. The bench reports the worse corner of each.

Power from activity
~~~~~~~~~~~~~~~~~~~

After timing, the bench simulates the routed netlist (``6_final.v``) in
Icarus with the kit's functional cell models, under the logic bench's harness
and around the plant of the typical fit (``tests/cases/fit_tt.json``) at
N = 24, with noise and a fixed seed. Two runs go side by side. The
calibration run dumps from time 0, through reset, to the first cycle on which
``locked`` is high, with the register port polled as in the calibration
cases. The lock run calibrates again without a dump, waits 200 cycles after
``locked`` rises so that the accumulator's step has come down, and dumps 1000
cycles (20 us) of lock with the port idle. The dump module
(``benches/cocotb_logic/activity_dump.v``, a second root beside the netlist)
writes VCD of two levels, the top's nets and every cell's ports, because
OpenSTA annotates activity on cell pins. The RTL runs the same two jobs, and
the bench fails unless the netlist locks, holds lock over the stretch and
drives exactly the RTL's outputs on every cycle.

The kit's models give a delay only to flip-flops and latches, and the bench
sets it to 1 ps. Every flip-flop then samples its input before any output
moves, whatever the depth of the clock tree above it, so the gated tree
cannot race the one it branches from. The harness reads the codes 5 ps after
the rising edge in these runs.

``flow/power.tcl`` reads the routed database and its SPEF at one Liberty
corner, then one dump, and reports power. OpenSTA takes the activity of a pin
in a clock network from its clock's period and not from the dump, so with the
constraints it would count ``cnt_clk`` at 625 MHz and the ripple clocks as
always running. The script therefore defines a single virtual clock of 20 ns,
with the constraints' driving cell and output load, and every pin takes its
activity from the dump. It counts the register clock pins that the dump
annotated, and the bench fails unless all of them and at least 99 % of all
pins were, so a name that no longer matches cannot leave a figure at default
activity. The four sessions (two dumps at two corners) run two at a time.

The figure at 1.8 V is each corner's power scaled by the square of 1.8 V over
the corner's supply (1.60 V at slow, 1.95 V at fast), and the larger of the
two. Leakage is 2 % of the total at slow, so the square law holds closely,
although it does not follow the cells' speed. As a check, the same script run
by hand on the same run's netlist and dumps with the kit's tt_025C_1v80
Liberty read 1.31 mW in lock and 1.87 mW in calibration.

Results
~~~~~~~

The figures below come from one run of the flow bench by ``signoff sim`` on
commit 8dfbbd1, on a machine shared with other simulations. Timing and power
are of the routed layout with the flow's extracted parasitics, and the
activity is that of the routed netlist simulated around the model as
described above.

============================================= =============== ===============
Figure                                        ss_100C_1v60    ff_n40C_1v95
============================================= =============== ===============
worst setup slack, recovery included          0.085 ns        1.143 ns
worst hold slack, removal included            0.301 ns        0.135 ns
power, default activity                       4.82 mW         7.00 mW
power in calibration, simulated activity      1.488 mW        2.174 mW
power in lock, simulated activity             1.052 mW        1.523 mW
============================================= =============== ===============

================================================ ==============================
Figure                                           Value
================================================ ==============================
violations after detailed routing                0
cells, fill and tap cells left out               3995
their area                                       34,725 um²
flip-flops, and one clock gate                   359
block                                            300 um × 300 um
power in calibration at 1.8 V, from slow         1.88 mW
power in lock at 1.8 V, from slow                1.33 mW
pins annotated from the dumps                    100 %
wall time of the bench                           7 min 34 s
================================================ ==============================

The worst setup path is the toggle stage's own loop on ``cnt_clk`` at the slow
corner. The worst hold check is the removal of the synchronised reset at
``counter.start_value`` at the fast corner. The default-activity power is the
flow's own figure (0.1 on every input, every clock at its constrained rate,
so ``cnt_clk`` at 625 MHz), an upper estimate that the figures from activity
replace. The simulation and the four power sessions took 17 s of the wall
time. In the run on commit 52e4d45 detailed routing took 265 s and
global routing 86 s, each with a pin access of about 70 s. When the antenna
check after detailed routing adds diodes, the router runs again with a third
pin access. That added 90 s and 130 s in two trial floorplans run by hand with
less met1 and met2 capacity for global routing, which is why that setting was
not kept.

In lock at the slow corner the clock trees draw about 0.45 mW, of which
0.15 mW is the ``cnt_clk`` tree at 300 MHz, the counter's and the
accumulator's flip-flops 0.14 and 0.13 mW, and the gated calibration
flip-flops 0.01 mW. Before the gate, on the routed block of commit e623dfc,
the same scripts run by hand read the following, and the calibration
flip-flops alone drew 0.30 mW in lock.

============================== ================== ==================
Figure                         e623dfc, no gate   8dfbbd1, gated
============================== ================== ==================
calibration, slow / fast       1.583 / 2.306 mW   1.488 / 2.174 mW
lock, slow / fast              1.669 / 2.434 mW   1.052 / 1.523 mW
lock at 1.8 V                  2.11 mW            1.33 mW
============================== ================== ==================

Power budget
~~~~~~~~~~~~

The power row counts the loop run, which holds no logic, so the IP's power at
1.2 GHz and tt is that row plus the logic in lock. The loop run read 5.97 mW
at tt (loop bench, transistor run with the extracted ring and the other
blocks schematic, in the sign-off rehearsal on commit 15f2e99, corrector
driving the 500 fF spine input included). The logic's figure is the flow
bench's power in lock at 1.8 V above. The budget gives the logic 2.0 mW and
keeps at least 1 mW of the 16 mW to spare.

=========================================== =========== ==========================
Block                                       Power       Run
=========================================== =========== ==========================
loop run, corrector included                5.97 mW     loop bench, tt, 15f2e99
logic in lock, simulated activity at 1.8 V  1.33 mW     flow bench, 8dfbbd1
IP total                                    7.30 mW     limit 16 mW
=========================================== =========== ==========================

Calibration raises the logic's share to 1.88 mW for the 36 us that follow
each reset or calibrate write.
