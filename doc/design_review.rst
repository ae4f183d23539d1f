Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown by a worked case.
The fix is in the design, and the last column names the test or run that
covers it. Where that test is still to be built, or the figure still misses,
the row says so and the item stands in ``signoff/pending``.

The first thirteen findings come from the first review. DR-14 to DR-16 come
from a second reading of the plan against the specification, and DR-17 to
DR-25 from the review of the first transistor loop, its logs and four short
runs. DR-26 to DR-32 and DR-38 come from the review of the drawn ring and the
first complete model, which ran CI on a fresh clone, read the ring's and the
bias's netlists and the loop bench's logs, and ran the loop bench at the
crossings and at other ratios. DR-33 to DR-37 come from a reading of the
changed plan, worked by hand and with three short models of the loop, with
no circuit simulated. DR-39 to DR-45 come from the review of the flow, the
datasheet and the signed-off ring, which ran CI on a fresh clone, read every
block's netlist against the plan and ran the loop bench at other ratios,
crossings, reference inputs and supplies. DR-46 to DR-50 come from a reading
of the changed plan worked by hand, and DR-51 from a run of the whole
transistor loop on the drawn ring. Where the fix of one of these is still to be made, its
row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A trim aimed at a 3 MHz crossover gives a 4.68 MHz closed-loop
       bandwidth with the poles at 15, 25 and 60 MHz, so the upper bandwidth
       limit fails at every corner.
     - high
     - The bandwidth is the closed-loop -3 dB frequency of the phase
       transfer. The crossover target is 2.2 MHz (Gm about 22 uA/V at N = 24),
       which leaves a trim budget of about 18 % either way.
     - A unit test of the model's bandwidth measurement (3.00 MHz for a
       single-pole loop with K/2π = 3 MHz, 4.68 MHz for the three-pole loop).
       The model bench's bandwidth rows after the logic's own trim at N = 16,
       20 and 24.
   * - DR-2
     - A comparator clocked on the reference edge samples the 100 MHz mixer
       ripple at its peak, so the loop settles 1.1 ns off quadrature with
       10.7 uA standing in the v2i.
     - high
     - A ping-pong integrate-and-dump averages the mixer output over exactly
       one reference period ahead of the comparator.
     - The project row ``detector_zero`` holds the detector bench (refbuf,
       mixer, intdump and comparator, divided clock swept by 300 ps either
       way) to a 50 % crossing within 20 ps of quadrature at every corner. The
       loop bench prints the mean v2i current over the lock window.
   * - DR-3
     - Whole-LSB bang-bang steps with one cycle of latency limit-cycle at
       3.5 LSB, over 10 ps rms, with 3 to 7 dB of jitter peaking.
     - high
     - The accumulator has 11 integer and 7 fraction bits. Its step starts at
       one LSB and halves at each change of sign down to 1/64 LSB (1/8 with
       fine_step cleared), with a first-order sigma-delta into the DAC code.
       After each decision the code leads the value by two steps.
     - The Icarus accumulator testbench checks the schedule and the
       sigma-delta mean, and a trace testbench compares the DAC code with the
       loop model's accumulator on every cycle over seeded loads and
       decisions in both step sizes (``test_accumulator_follows_the_model``). The model bench prints the limit cycle alone
       (``model.limit_cycle_ps``). The loop bench prints the DAC code's
       peak-to-peak and net movement over the lock window.
   * - DR-4
     - A successive-approximation DAC preset decides its top bit on a
       4-cycle window and misses 1.5 MHz in about half of all presets.
     - high
     - Counts at codes 512 and 1536 of the 11-bit DAC over 128 cycles, linear
       interpolation, then two rounds of a 256-cycle count and a correction.
     - The logic bench sweeps the target across every bit boundary with
       random gate phase on the slow, typical and fast fits and prints the
       largest preset error.
   * - DR-5
     - A mute that holds the amplifier hides the trim step from the v2i, and
       a linear reference pair leaves Kpd untracked by 1.65 times across
       corners.
     - high
     - Mute holds the quad only. Both mixer pairs switch fully, so Kpd and
       the trim step both scale with the tail current times the load.
     - The mixer bench prints Kpd and the trim step as a phase. The fits
       give the trim step at 0.234, 0.235 and 0.231 rad at tt, slow and fast
       against Kpd of 0.214, 0.257 and 0.183 V/rad. The model's bandwidth
       rows after trim.
   * - DR-6
     - Band search by bracketing can keep a band whose DAC span misses the
       target, then set the calibration-failed flag.
     - high
     - Binary search at mid-code, then the neighbouring band, keeping the
       band whose mid-code count is nearest the target. Every band step
       stays within 40 % of the DAC span.
     - The project row ``band_step`` (at most 40 % of the DAC span) on the
       ring bench. The logic bench sweeps targets across every band boundary
       at slow and fast.
   * - DR-7
     - The loop run was too short, and after reset the logic would mute the
       loop and start a band search inside it.
     - medium
     - The run lasts 3.2 us after closing. The logic has a track state,
       loaded through the register port.
     - The loop bench prints its settling time and starts the lock window
       after it. The logic bench's track-state case and the Icarus register
       testbench load the track state and check that no calibration step
       runs.
   * - DR-8
     - The CI time budget left out the planted faults.
     - medium
     - About 160 CPU minutes in all, under 30 minutes on 8 cores.
     - CI prints the wall time of each bench and of the whole run.
   * - DR-9
     - The power table did not add up.
     - medium
     - 9.9 mW budget against 16 mW.
     - The loop bench prints the power at tt with each block's supply
       current beside it.
   * - DR-10
     - The lock figure alone cannot tell a settled loop from one whose
       integral path walks or has the wrong sign.
     - medium
     - The share of up decisions over the lock window must lie between 25
       and 75 %. The DAC code's net movement and the mean v2i current are
       printed beside it.
     - The lock_balance row, from the loop bench.
   * - DR-11
     - An unloaded ring bench is 2 to 4 % fast, beyond what the loop can
       walk out in 2 us.
     - medium
     - The ring bench carries outbuf with its dummy loads, the corrector
       input and the first divider stage.
     - The ring bench, and the loop bench's settling time and DAC movement.
   * - DR-12
     - N of 16 and 20 are never run on transistors, and the second divider
       stage sees VCO/2, below the divider's floor.
     - medium
     - div2 works from 0.3 GHz. A divider deck runs every ratio.
     - The div2 and div456 block benches, and the divider deck (``dividers``,
       every corner), whose three chains divide correctly from 0.35 to
       2.6 GHz. The whole transistor loop at N of 16 and 20 at tt
       (``make whole-loop-ratios``, Loop benches document).
   * - DR-13
     - The polarity and the decision and capture edges of the integral path
       were not fixed, and the count overflowed 10 bits.
     - medium
     - cmp = 1 means the divided clock lags and raises the DAC code. The
       comparator decides on the rising reference edge, the logic captures on
       the falling edge and the DAC moves on the next rising edge. The count
       has 13 bits.
     - The Icarus register and counter testbenches check the polarity, the
       capture edge and counts above 1023. The logic bench's polarity and
       count-width case. The loop bench's up share.
   * - DR-14
     - Calibrated at -40 °C and then heated to 125 °C with the band fixed,
       the ring drifts further than the DAC span can follow.
     - high
     - The ring and the DAC take a temperature-compensated current (``vbt``)
       and the DAC has an eleventh bit (DR-19, DR-22).
     - The project row ``temperature_hold`` on the temperature bench, which
       runs the ring at -40 and 125 °C in one run: 36.0 % at tt, 34.5 % at
       slow and 41.5 % at fast against 10 % (last ``.ci/run``).
   * - DR-15
     - Near lock, jitter sets the comparator's mean gain. With a 1/8 LSB step
       the integral zero comes within a factor of two of the crossover and
       peaking reaches about 3 dB, which a model run with a 1 ns stimulus
       would not show.
     - medium
     - Peaking and bandwidth are measured with 5 ps of modulation and every
       noise source on. The model showed 1.4 to 2.0 dB of peaking with a last
       step of 1/8 LSB and 0.4 to 0.6 dB with 1/32, so fine_step was set at
       reset. When the ring scaled for noise lowered the jitter, the
       comparator's gain raised the integral path's about 2.5 times, and
       1/32 read 1.20 dB and 3.82 MHz at slow and N = 20, so the fine step is
       now 1/64 LSB, which read 0.64 dB and 3.43 MHz (model runs on the slow
       fit of the schematic ring; Design failures, "Peaking and bandwidth from
       the lower jitter").
     - The model bench's ``peaking`` row, with the 1/8 step printed beside it
       (``model.peaking_coarse_db``).
   * - DR-16
     - The gain trim changes the v2i's standing current after the DAC has
       been preset, so the loop closes with an uncounted offset of a few MHz.
     - medium
     - The two 256-cycle counts and DAC corrections follow the gain trim.
     - The sequencer counts last at the trimmed gain code (Icarus sequencer
       testbench). The model takes the v2i's offset per code from the fits.
       The loop bench prints its preset error (``loop.preset_error_mhz``).
   * - DR-17
     - The band capacitors' bottom plates floated with their switch off, so
       the same band and code counted 1195.3 MHz 20 ns after start and
       1198.4 MHz at 1.4 us, and the presets read 4.7 MHz low.
     - high
     - Every off plate is held by a minimum NMOS to its own stage node while
       its band bit is clear. Counts start from one operating point of the
       muted top.
     - The project row ``ring_settle`` (0.25 MHz between counts at 20 ns and
       1.35 us, tt). The project row ``preset_error`` on the loop bench at
       every corner. The locked ``lock_balance`` row at slow.
   * - DR-18
     - The bias collapsed at ss, 1.71 V and -40 °C, where its PMOS diode over
       NMOS diode branch needs more than 1.71 V.
     - high
     - The beta multiplier's mirror pair is ``pfet_01v8_lvt`` and ``vbp``
       comes from its own unit PMOS diode over an NMOS sink.
     - The project rows ``bias_start``, ``bias_unit_low``,
       ``bias_unit_high`` and ``bias_settle`` at every corner and their
       ``_temp`` twins at -40 and 125 °C of slow and fast. ``make corners``.
   * - DR-19
     - The ring's range moved with temperature beyond what the bands cover:
       at ff, 1.89 V and 125 °C the lowest band ran at 1.073 GHz.
     - high
     - A temperature-compensated current ``vbt`` (a threshold-referenced
       current that falls with temperature plus a share of the beta
       multiplier's) feeds the ring and the DAC.
     - The project rows ``range_low_crossings``, ``range_high_crossings`` and
       ``band_overlap_crossings`` at -40 and 125 °C of slow and fast. The
       stretch row ``ring_drift_stretch``.
   * - DR-20
     - The gain trim ran out of code at slow, where it wanted about 38 of 31.
     - medium
     - The v2i has a floating-point gain law of about 7.6 % a code, from
       8.3 to 79 uA/V at tt.
     - The project rows ``v2i_monotonic``, ``v2i_step_low`` and
       ``v2i_step_high``, also at -40 and 125 °C. The model bench prints the
       trimmed code at each N.
   * - DR-21
     - The loop bench took about 48 minutes a corner.
     - medium
     - Presets within 1.5 MHz, a halving accumulator step and a run of about
       1.8 us.
     - CI prints each bench's wall time; the loop bench prints ``wall_s``.
       In the last two ``.ci/run`` rehearsals the loop bench took 25 to 31
       minutes at tt, 24 to 29 at slow and 28 to 34 at fast (pending
       ``loop_time``).
   * - DR-22
     - Drift and band step together exhausted the 10-bit DAC's span.
     - high
     - The DAC has an eleventh bit, and its full scale is about three
       quarters of the ring's base current (an LSB of about 99 nA at tt).
     - ``temperature_hold`` and ``band_step``. The temperature budget (half
       the largest band step plus the drift plus 10 %) reads 32.1 % of the
       span at tt, 30.3 % at fast and 49.3 % at slow, against 50 %.
   * - DR-23
     - An off band plate held at vdd would swing to 2.6 V.
     - high
     - The plate is held to its own stage node, and swings from 0.06 to
       1.61 V at tt.
     - ``ring_settle``; the ring bench at the crossings.
   * - DR-24
     - The loop bench stayed over 30 minutes, and a fixed 64 coarse decisions
       left a limit cycle that reads 0 or 100 % in the lock window.
     - medium
     - A step that halves at each change of sign, no fault aimed at the loop
       bench. The whole transistor loop, once ngspice's device bypass was
       found to make the bias wander and was turned off, costs about 1.7
       times more and stays over 30 minutes a corner, so the sign-off's loop
       bench runs the specification's two runs (a settling run with the
       oscillator and dividers behavioural and fitted at the corner, and ten
       cycles on transistors started in lock), and the whole loop is
       ``make whole-loop`` with its results recorded (doc/loop_bench.rst).
     - CI's bench times; ``lock_balance`` at every corner from the settling
       run; the whole-loop make target.
   * - DR-25
     - The 100 MHz spur read -29.2 dBc at fast against -30 dBc.
     - medium
     - A twin-T null at the amplifier input near 105 MHz at tt (79 MHz slow,
       145 MHz fast); the chain bench reads the 100 MHz loss at -56.1, -46.4
       and -35.8 dB at tt, slow and fast, against -30.6, -35.9 and -25.8 dB
       before.
     - The project rows ``spur_50_corners`` and ``spur_100_corners`` on the
       loop bench at every corner, and ``prop_ripple`` and ``prop_lag`` on
       the chain bench.
   * - DR-26
     - The ring's own configuration listed the neighbours on its bench (bias,
       DAC, v2i, output buffer, corrector and divider) as cells. None of them
       is drawn, so signoff counted ``ring_range_high`` as met on the
       schematic at every corner, although the extracted ring reads 1.369 GHz
       at slow (ring bench, ``.ci/run`` rehearsal on commit b8df8eb,
       extracted), and the drawn block's only row could never be signed off.
     - high
     - The ring's configuration lists the ring alone, and the ring's own bench
       drives it as the IP does (DR-37).
     - ``signoff run signoff/ring.toml`` on the ring's own bench
       (``benches/ring_alone.sp``), which judges ``ring_range_high`` on the
       extracted ring.
   * - DR-27
     - The integrated jitter misses by 37 to 59 %, with 16.4, 14.3 and
       19.0 ps at tt, slow and fast against 12 ps (model bench of the
       ``.ci/run`` rehearsal on commit 32c2d1f, model on the extracted ring).
       The control node alone gives 14.3 ps at tt, where the plan gave the
       whole ring 4 ps, while the ring draws 1.39 mW of the 2.7 mW it was
       given and the loop 5.9 mW of 16 mW (transistor run of the same
       rehearsal). None of the three recorded attempts spent power or kept
       the control mirror's lengths matched, so analysis does not show the
       row out of reach.
     - high
     - The ring, its control mirror, the bias's ring leg, the DAC, the v2i
       and the output buffer's taps are scaled by k = 2. The control diode and
       the ``vpg`` leg are stacks of three 0.3 um units with nine times a
       single device's gate area, which keep the stages' threshold over
       temperature. The stage starving devices stay single, because a long
       starving device's channel on the stage's supply node doubled the
       ring's frequency (Design failures, "Jitter, the fourth attempt").
     - The model bench's ``jitter`` row at every corner, with the jitter per
       source printed: 7.3, 6.7 and 8.6 ps at tt, slow and fast on the drawn
       ring extracted (model bench of the ``.ci/run`` rehearsal on commit
       1cf6614), the stretch row of 9 ps met as well (Datasheet, section Loop
       response and noise).
   * - DR-28
     - The spur rows name the locked transistor loop on the extracted ring,
       but both spurs were read from the settling run, whose oscillator and
       dividers are behavioural and have no supply, substrate or divider path
       from the reference to the output. The transistor run, which has those
       paths, lasted ten cycles and read no spur.
     - high
     - The transistor run goes on for 16 reference cycles after its
       correction check, and both spurs are read there through a Hann window
       (13 cycles since DR-45, the shortest window within 1 dB of the 16-cycle
       reading on the transistor run at tt). The settling run's spurs are
       printed beside them.
     - The loop bench's transistor run, with ``spur_50_dbc`` and
       ``spur_100_dbc`` at every corner.
   * - DR-29
     - At the fast, hot, low-supply crossing (ff, 1.71 V, 125 °C) the v2i fit
       stops with "Gm never halves inside the sweep". The loop model cannot
       be fitted there, so neither the model bench nor the loop bench runs at
       that crossing, although the v2i's own rows pass at it.
     - medium
     - To be made: a fit sweep that reaches the halving point at every corner
       and crossing, and a make target that runs the model bench once at each
       of the four crossings, with its results recorded, failures included.
     - Not covered yet. It is left to the work on the crossings.
   * - DR-30
     - On a fresh clone ``make ring`` stopped because
       ``build/layout/ring.gds`` did not exist, as did every other target
       that simulates the ring except ``make signoff``. The README's main
       command was a bare ``signoff sim`` that needs the layout and the
       co-simulation library built first.
     - medium
     - Every make target has the co-simulation library, the ring's GDS and
       the pinned Python packages (``requirements.txt``) that it needs as
       prerequisites. The README's set-up is ``make loop`` for the main job
       and ``make test`` for the tests.
     - A fresh clone of commit 0dd800c with nothing built ran ``make ring``
       (the layout drawn, then the ring bench at tt and at both temperature
       extremes on the extracted ring, every row met, 217 s) and
       ``make test`` (pip installed the one pinned package that was missing,
       then lint, synthesis and 199 passing tests, 80 s). The targets that
       run for 30 minutes or more were checked with ``make -n`` only.
   * - DR-31
     - Time-outs in seconds inside the benches failed on a busy machine. The
       whole transistor loop at tt and fast stopped after 900 s in a count run
       while CI ran beside it, and the ring bench and a fit were starved past
       their time-outs in two CI rehearsals. A simulation's length is fixed by
       its stop time, so a clock limit adds only failures that depend on the
       load.
     - medium
     - No bench sets a clock limit of its own. The configuration's
       ``minutes`` is the one limit.
     - Read: the benches hold no time-out in seconds.
   * - DR-32
     - The ratio N was a constant in two modules, and the loop bench's
       comparison with the model read the whole-loop module's. With the loop
       bench set to N = 20 the transistor runs finished, and the model, run at
       N = 24 from the N = 20 codes, stopped because a divided edge was
       missing.
     - low
     - One N for a run, passed to the comparison.
     - The loop bench and the whole-loop bench share one module that takes N
       as an argument. The loop at N = 16 and 20 has not been run (pending
       ``loop_other_ratios``).
   * - DR-33
     - Power alone does not reach the jitter budget. Jitter goes as the square
       root of noise power, so scaling the ring by k = 4 halves it, and the
       control node still reads 8.4 ps at fast against 7 ps. Power alone needs
       k = 5.8 and 16.0 mW for 7 ps. A mirror whose ratio grows k-fold passes
       the relative noise of the bias's ``vbt`` diode through unchanged, and
       loads left unscaled raise the lowest band at fast by 1.5 to 3 %, to
       0.73 to 0.74 GHz against the 0.727 GHz that 10 % of spare range
       allows.
     - high
     - The bias's ring leg (``vbt`` diode, summing mirror and both shares)
       and the output buffer's taps and dummy taps scale with the ring, and
       the area lever is spent on the control diode and the ``vpg`` leg.
     - The model's jitter per source (Datasheet, section Jitter budget) and
       the ring bench on the drawn ring: the lowest band at fast is 0.684 GHz
       at -40 °C and 0.651 GHz at 125 °C, the highest at slow 1.413 GHz at
       -40 °C (commit 9703dca, extracted).
   * - DR-34
     - The area lever lowers the control node's pole by m². At m² = 5.8 the
       pole falls near 10 MHz and the trimmed bandwidth rises to about
       3.97 MHz against 3.75 MHz, which the trim cannot see because it counts
       the low-frequency gain.
     - medium
     - The control node's pole stays at 30 MHz or above, and bandwidth and
       peaking are checked with every change. The fits place the control
       node's pole at 611 MHz and the ``vpg`` node's at 233 MHz at tt on the
       schematic of the stacks.
     - The model bench's ``bandwidth_low``, ``bandwidth_high`` and
       ``peaking`` rows at every corner. The bandwidth rise that followed came
       from the integral path and not from the poles (DR-15).
   * - DR-35
     - An RC low-pass between the control diode and the starving devices
       filters too little. Its corner must lie above the integral zero
       (0.14 MHz, about 0.3 MHz once the jitter halves), and the flicker noise
       that reaches the output spreads evenly in log frequency up to the
       bandwidth, so corners of 0.3 to 0.8 MHz leave 0.71 to 0.83 of the
       jitter. The ``vpg`` leg was left out as well.
     - medium
     - The low-pass is dropped from the plan.
     - None needed. No low-pass was built; the stacks and the scaling bring
       the control node's share to 3.6 to 4.4 ps (model, DR-27).
   * - DR-36
     - The CPU time was counted short. The model bench repeats the loop
       bench's fit of 12 to 23 minutes, the 16 spur cycles add 5 to 8 minutes
       to the transistor run, and CI needs about 250 to 340 CPU minutes, not
       160.
     - medium
     - The fit's decks run side by side within the fit, six at a time in the
       loop bench, and the loop bench's fit leaves out the noise runs, which it
       does not read. The transistor run has no closing-phase run of its own.
       CI must stay under 60 minutes and aims at 30.
     - CI prints each bench's wall time. The rehearsal on commit 5be5e46
       took 96 minutes. Measured alone, the fits were half of the sign-off's
       processor time, and on a machine carrying four to five runs a core
       every run took up to 1.8 times its processor time alone. The band runs
       are shorter, the loads behind the output buffer stand as gate
       capacitance, the impulse-sensitivity run and the logic bench's jobs
       run in parts side by side, and every simulation a bench starts holds
       one of eight machine-wide places (Design failures, "Sign-off over an
       hour: where the CPU time goes"). The rehearsal on commit 351260f took
       59.4 minutes (spec 46, faults 12), within the 60 and twice the aim of
       30. ``ci_time`` and ``loop_time`` stay in the pending list.
   * - DR-37
     - The ring-alone bench as first planned, with nominal bench currents, no
       v2i current and a bench source in place of the DAC, reads the ring
       about 150 MHz fast at slow, where the resistors are 12.5 % high and
       the real control current about 11 % lower. That is three times the
       margin of 1.369 GHz over 1.32 GHz, and a source standing in for a
       block is what the specification forbids.
     - medium
     - ``vbt`` comes from a ``res_high_po`` reference through kit-device
       mirrors written in the bench, and the DAC's full-scale current from 64
       of the DAC's own coarse units on that ``vbt``. At its midpoint the v2i
       only sinks its offset (0.17 to 0.30 uA), so the one leg carries the
       full scale less that sink, within 0.2 %.
     - ``signoff run signoff/ring.toml`` on the ring's own bench
       (``benches/ring_alone.sp``), which judges ``ring_range_high`` on the
       extracted ring.
   * - DR-38
     - The transistor run measured its correction from quadrature. A
       reference whose duty is not 50 % moves the mixer's lock point by about
       the duty error times half the reference period and raises the 50 MHz
       spur, so on a loop locked at its shifted point the run reports that
       the error did not fall and the loop bench fails. The reference input's
       duty and edge range were stated nowhere.
     - medium
     - The transistor run starts from, and measures its correction against,
       the lock point that the settling run found. To be made: the reference
       input's tolerated duty and edge range, measured on the loop bench and
       stated with the spur they cost.
     - The loop bench's transistor run for the lock point. The duty and edge
       range is not covered yet, and is left to the work on the reference
       input.
   * - DR-39
     - The integral DAC is monotonic only on nominal devices. Its six upper
       bits are binary groups of 1.1 um² pfet units on ``vbt``, whose
       threshold mismatch gives about 1.4 LSB a unit. Five fixed-seed
       mismatch samples of the DAC bench at tt read a largest DNL of 24 to
       69 LSB, four of them not monotonic, and the model gave an 11.4 ps
       limit cycle and 5.4 dB of peaking for a 3 LSB step.
     - high
     - A coarse part in 32-LSB steps and a unary tracking part of 64 one-LSB
       cells that the logic re-centres by 32 when the tracking code leaves 8
       to 56 (Architecture, section Integral DAC; Oscillator document,
       section DAC), so that every step of the locked loop switches one
       cell.
     - Rows ``dac_track_step`` (largest tracking step within 1.2 LSB) and
       ``dac_track_step_low`` (smallest at least 0.8 LSB), DAC bench with
       five fixed-seed samples at tt, slow and fast: 0.967 to 1.035 LSB.
       Model rows ``seed_jitter``, ``seed_peaking``, ``seed_recentre`` and
       ``seed_lock_lost`` at the worst samples' tables at every corner. The
       binary DAC's before-figures are kept in Design failures, "Binary
       integral DAC at a mismatched carry".
   * - DR-40
     - The dividers' flip-flops race. In the divide-by-4/5/6 the second
       flip-flop's input changed while it still evaluated the same edge, and
       the outcome depended on the simulator's step (one divide-by-5 period in
       five came out four counter clocks long at a 114 ps step). At fs,
       1.71 V, 125 °C the divide-by-4/5/6 divided by 3 below about 0.5 GHz
       input, and at ff, 1.71 V, 125 °C a divide-by-2 stopped at 0.35 GHz.
     - medium
     - The divide-by-4/5/6 is made of static C2MOS flip-flops with
       two-inverter hold delays on the shift inputs, and each divide-by-2 is
       fed back from ``qb``, two inverters after the evaluated node.
     - ``race_margin_ps`` of the div456 bench, in one run at the top of the
       corner's span at a 5 ps step, with the second divide-by-2 driving
       ``cnt_clk`` and the top's load, worst over the three flip-flops and
       that divide-by-2, judged by the project row ``div456_race_margin``
       (at least 10 ps) at every corner; ``race_margin_ps`` of the div2 bench
       for both stages. ``make corners`` runs both benches and the divider
       deck at the crossings and at sf and fs, hot and cold. The margin was
       59.9 ps or more everywhere, and the deck divided from 0.35 to 2.6 GHz
       at sf, fs and fast_hot_low (Dividers document, section Results;
       Crossing corners document, section Dividers at sf and fs).
   * - DR-41
     - The reference buffer's outputs carried unequal loads: ``refo`` about
       55 to 60 fF (mixer gate, integrate-and-dump, comparator, logic, wire)
       and ``refo_b`` about 12 fF, so their edges differed by about 100 ps,
       the mixer's tail collapsed at each reference edge and
       ``detector_zero`` read -21.9 ps at slow and cold.
     - medium
     - A clock output of its own, ``refc``, drives the integrate-and-dump,
       the comparator and the logic, so ``refo`` and ``refo_b`` each drive
       one mixer gate and 6 fF of wire. The equal edges uncovered the
       mixer's own lag of its reference pair behind its quad, which a MIM
       capacitor on each quad gate cancels.
     - The refbuf bench, with the top's loads on each output, prints
       ``skew_ps`` (0.89 to 4.91 ps at the corners and crossings on commit
       4781b61, against 74 to 103 ps before). ``detector_zero`` read -4.7
       to +6.3 ps at the four crossings (Reference buffer document; Crossing
       corners document).
   * - DR-42
     - The bias's fast-start timer was never reset, so after a supply dip the
       filter bypass did not fire and ``vbt`` relaxed through band search and
       the DAC preset (42 mV off 1.3 us after a dip to 1.0 V), and after a
       short power cycle the bypass was shorter than the bias's settling.
     - medium
     - The timer is held at 0 V while the ``vbt`` leg is down, sensed by a
       quarter-size copy of its diode against a fifth of the summing
       current, so it counts from the moment the leg is up after any start.
       The beta multiplier's start-up node cannot serve, because its lvt
       mirror keeps running at 1.0 V.
     - The bias bench's dip to 1.0 V and 10 us power-cycle cases, read as
       ring frequency 1.32 us after the supply returns, when band search
       would start: project rows ``bias_restart_dip`` and
       ``bias_restart_cycle`` (at most 1.5 MHz) at every corner and at the
       temperature extremes of slow and fast, 0.14 MHz at worst on commit
       75f6f9b (Bias document). Open: a dip that ends above the trip level,
       about 1.25 to 1.4 V, leaves the ring tens of MHz off when a
       calibration starts; a timer reset driven by the logic's reset is to
       be built (``bias_shallow_dip`` in the pending list).
   * - DR-43
     - Every loop and spur figure is read on an ideal supply, so no current
       drawn in step with the reference reaches the ring. At 1.1 GHz per volt,
       2.9 mV of 50 MHz ripple on the ring's supply alone gives -30 dBc.
     - medium
     - The README and the datasheet say that the spur and loop figures are
       read on an ideal supply and what that leaves out. The regulator work
       puts the ring, its control mirror and the DAC on a regulated rail and a
       package and grid model, decoupling and the logic's clock current into
       the loop bench.
     - The statement in the README and the datasheet (section Loop response
       and noise). No run covers the supply network yet; it comes with the
       ring's regulator.
   * - DR-44
     - The logic's power was known only at the flow's default activity (4.80
       and 6.95 mW at the two Liberty corners), with ``cnt_clk`` counted at
       625 MHz although the counter's gate stops it outside counts.
     - medium
     - The logic's power is read from simulated activity, and the
       sequencer's calibration registers, divider and gain search run on a
       gated clock that stops in lock. ``cnt_clk`` is left running, because
       the counter's gate is open 64 of every 74 cycles in lock.
     - The flow bench simulates its own routed netlist under the logic
       bench's harness, compares it with the RTL on every cycle, and reads
       its power with the dumps of calibration and lock at both Liberty
       corners, failing when the dump leaves register clock pins
       unannotated: 1.052 and 1.523 mW in lock and 1.488 and 2.174 mW in
       calibration at ss_100C_1v60 and ff_n40C_1v95 on commit 8dfbbd1, 1.33
       mW in lock at 1.8 V (Logic document, section Power from activity).
   * - DR-45
     - CI took 64 minutes in a rehearsal on an idle 8-core machine and 107 in
       an earlier landing. Every fit was keyed on the whole netlist, so a
       planted fault in one block refitted every deck, and the transistor run
       and the count-settling deck set the end.
     - medium
     - Fits are keyed on the subcircuits each deck holds, with their
       children, and a fault's run reads the enclosing sign-off run's store,
       so a planted fault refits only the decks that hold its block. The
       ring and DAC fit decks take the v2i's output current from kit-device
       mirrors of the bias. The fit transients and the count-settling deck
       run on the KLU solver, and the transistor run's spur and power window
       is 13 reference cycles. ``.ci/run`` prints the core count and the
       load average at its start and end.
     - ``.ci/run`` prints each bench's wall time and its own (README,
       section Results; Block-bench fits document for the fits under the
       mixer fault: 23 of 44 runs made, 273 s of processor time against
       614 s).
   * - DR-46
     - A thermometer DAC decoded in transistors would grow the top 1.6 to 2.6
       times and the loop bench to 60 to 110 minutes a corner, and a race
       margin read on the 22-frequency divider deck at a 5 ps step would take
       50 to 100 minutes a corner.
     - high
     - Decoding in the logic, about 150 devices more at most, fits that need
       the DAC's current at a held code take it from kit-device mirrors, and
       the race margin read in one short run at the top of each corner's
       span.
     - The race margin is read in the divide-by-4/5/6 bench's one short run
       (DR-40). The DAC is decoded in the logic, has 217 devices against the
       binary DAC's 84, and the fits' band runs and the presets' counts hold
       it by mirrors (``benches/dac_mirror.py``). CI's wall time and each
       bench's are printed by ``.ci/run`` (README, section Results).
   * - DR-47
     - Bit lines that change on one edge glitch at a major carry. 100 ps of
       skew at 1023 to 1024 makes a transient code of 0 or 2047, about 15 ps
       of output phase a crossing, and the presets and drift put the locked
       code across 1024 at some corner.
     - high
     - Every step in lock switches one tracking cell, and the DAC lines are
       registered together on one reference clock edge, with their skew
       bounded in the flow.
     - The logic registers all 140 DAC lines on one rising edge after a last
       2:1 selection (Icarus tests ``dac_lines_tb`` and ``dac_trace_tb``), the
       flow bounds their spread (rows ``dac_line_skew``, 250 ps, and
       ``dac_coarse_skew`` among the coarse lines), and the DAC-and-ring
       deck steps the code across the largest coarse carry with the lines
       skewed by those bounds. A tracking step reads under 0.3 ps. Open: the
       re-centring across the largest carry reads 19 to 25 ps against the
       row ``dac_recentre_phase``'s 10 ps, because the coarse lines' own
       spread is about 95 ps at the slow Liberty corner (Oscillator
       document, section DAC; ``signoff/pending``).
   * - DR-48
     - Matching a binary carry to the limit cycle's budget needs 150 to
       900 um² a unit and 50 to 300 pF on its gate line, which ``vbt``
       cannot settle before band search.
     - high
     - The unary tracking part, whose step error is one cell's own
       mismatch, with the largest tracking step within 1.2 LSB over the
       seeds.
     - The DAC rows with samples (DR-39), and the model bench at the worst
       samples' tables: at tt 7.43 ps of jitter, 0.56 dB of peaking, a
       0.97 ps limit cycle with the lock across the sample's largest
       switched cell, and a 66.6 ps excursion of the divided edge at the
       largest re-centring error of the samples (5.0 LSB at the 31 to 32
       carry), 54.7 and 76.7 ps at slow and fast, without a loss of lock
       (model bench of the ``.ci/run`` rehearsal on commit c77eef0,
       extracted ring, model). With the re-centring glitch of DR-47 added
       at fast the excursion would reach about 101 ps (estimate).
   * - DR-49
     - The power budget had no margin once the logic is counted: the flow
       read 1.72 mW for the logic with inputs held at the slow Liberty
       corner, and the noise changes would bring the IP to 15.5 to 15.9 mW
       against 16.
     - medium
     - The logic's power from activity enters the budget, the calibration
       registers are clock-gated, and the budget keeps 1 mW to spare.
     - The flow bench's power from activity and the transistor run's power
       (Logic document, section Power budget; Datasheet, section Power).
   * - DR-50
     - The fit reads each DAC bit's current as I(2^b) - I(0) and the model
       sums the bits, which is exact only for a binary DAC on nominal
       devices.
     - medium
     - The fit reads the DAC's current per code, or per cell and coarse
       step, and the model reads that table.
     - The fits read the DAC's current at all 64 coarse codes and all 65
       tracking codes, nominal and at seeds 1 to 5, and the model reads
       those tables at the state the logic drives (``tests/test_model.py``,
       ``tests/test_fits.py``; the model rows of DR-39).
   * - DR-51
     - At fast the whole transistor loop on the drawn ring read 25 % up
       decisions over the lock window, 10.9 ps of lock error and a 0.63 MHz
       preset error, where the loop bench's settling run read 45 % and
       6.4 ps: the integral path was still walking when the window opened.
     - medium
     - The whole-loop bench opens its lock window once the decisions read
       40 to 60 % up for 40 cycles, from cycle 40 after closing and at the
       latest at cycle 160, and fails if they never do.
     - ``tests/test_lock_window.py`` and ``tests/test_closing.py``. Open on
       transistors: ``make whole-loop`` ran out of memory on this release and
       has no figures yet (Loop benches document, section Results of the
       whole loop).
