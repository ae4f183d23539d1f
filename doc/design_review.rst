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
runs.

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
     - The accumulator has 11 integer and 6 fraction bits. Its step starts at
       one LSB and halves at each change of sign down to 1/32 LSB (1/8 with
       fine_step cleared), with a first-order sigma-delta into the DAC code.
       After each decision the code leads the value by two steps.
     - The Icarus accumulator testbench checks the schedule and the
       sigma-delta mean. The model bench prints the limit cycle alone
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
     - The div2 and div456 block benches. The divider deck over the ring's
       whole range and the loop at N of 16 and 20 are still to be run.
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
       step of 1/8 LSB and 0.4 to 0.6 dB with 1/32, so fine_step (1/32) is
       set at reset.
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
