Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown by a worked case.
The fix is in the design, and the last column names the test or run that
covers it. Where that test is still to be built, the row says so and the item
stands in ``signoff/pending``.

The first thirteen findings come from the first review. DR-14 to DR-16 come
from a second reading of the plan against the specification.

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
     - The loop bench presets the gain code for a 2.2 MHz crossover from the
       trim step counted on the corner's blocks. The model's bandwidth
       measurement and the bandwidth rows are still to be built.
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
     - The accumulator has 10 integer and 6 fraction bits. It steps one LSB
       per decision for 64 decisions after closing, then 1/8 LSB, with a
       first-order sigma-delta into the DAC code.
     - The Icarus accumulator testbench checks the schedule and the
       sigma-delta mean. The loop bench prints the DAC code's peak-to-peak
       and net movement over the lock window. The model's limit-cycle jitter
       is still to be built.
   * - DR-4
     - A successive-approximation DAC preset decides its top bit on a
       4-cycle window and misses 1.5 MHz in about half of all presets.
     - high
     - Counts at codes 256 and 768 over 128 cycles, linear interpolation, a
       256-cycle count at the result and one correction.
     - The loop bench presets the DAC this way. The cocotb sweep of the
       target over the DAC range is still to be built.
   * - DR-5
     - A mute that holds the amplifier hides the trim step from the v2i, and
       a linear reference pair leaves Kpd untracked by 1.65 times across
       corners.
     - high
     - Mute holds the quad only. Both mixer pairs switch fully, so Kpd and
       the trim step both scale with the tail current times the load.
     - The mixer bench prints Kpd and the trim step as a phase. The bench
       of mixer to v2i at slow and fast is still to be built.
   * - DR-6
     - Band search by bracketing can keep a band whose DAC span misses the
       target, then set the calibration-failed flag.
     - high
     - Binary search at mid-code, then the neighbouring band, keeping the
       band whose mid-code count is nearest the target. Every band step
       stays within 40 % of the DAC span.
     - The ring bench prints the largest band step as a share of the DAC
       span. The loop bench's presets use the same search. The model sweep
       across band boundaries is still to be built.
   * - DR-7
     - The loop run was too short, and after reset the logic would mute the
       loop and start a band search inside it.
     - medium
     - The run lasts 3.2 us after closing. The logic has a track state,
       loaded through the register port.
     - The loop bench prints its settling time, and the lock window starts
       2 us after closing. The track-state case of the cocotb bench is still
       to be built. The Icarus control testbench loads the track state.
   * - DR-8
     - The CI time budget left out the planted faults.
     - medium
     - About 160 CPU minutes in all, under 30 minutes on 8 cores.
     - CI prints its wall time and the loop bench prints its own.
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
     - The Icarus testbenches check polarity and the capture edge. The loop
       bench's up share. The count width is still to be built.
   * - DR-14
     - Calibrated at -40 °C and then heated to 125 °C with the band fixed,
       the ring drifts further than the DAC span can follow.
     - high
     - Still open, and worse than the case. On the schematic ring at tt,
       band 3 runs 0.89 to 1.05 GHz over the DAC span at -40 °C and 1.40 to
       1.57 GHz at 125 °C, a drift of about 50 % against a 14 % span,
       because the beta multiplier's current and the ring's own speed both
       rise with temperature. The ring's control current must be
       compensated for temperature before a DAC span can cover what remains.
     - The ring bench at tt with ``--at temp=-40,125``. A row that
       calibrates at one extreme and checks lock at the other, band fixed, is
       still to be built and stands in ``signoff/pending``.
   * - DR-15
     - Near lock, jitter sets the comparator's mean gain. With a 1/8 LSB step
       the integral zero comes within a factor of two of the crossover and
       peaking reaches about 3 dB, which a model run with a 1 ns stimulus
       would not show.
     - medium
     - The peaking and bandwidth rows are to be measured with about 5 ps of
       modulation and the estimated noise injected. A final step of 1/32 LSB
       is the fix to try first.
     - The model rows, still to be built.
   * - DR-16
     - The gain trim changes the v2i's standing current after the DAC has
       been preset, so the loop closes with an uncounted offset of a few MHz.
     - medium
     - The last 256-cycle count and the DAC correction follow the gain trim.
     - The loop bench's presets count last at the trimmed gain code. The
       calibration sequencer and the model's v2i midpoint current per code
       are still to be built.
