Loop model
==========

The loop model is a Python package (``model``) that advances the loop one
reference period at a time. It takes every parameter from a fit file written
from the block benches of one corner, so the model of a corner is only as good
as that corner's block benches. Figures from it are model figures, and its
noise figures are estimates from simulated sensitivities and device noise.

Plant
-----

Within a reference period the proportional path, the ring's control node and
the ring phase are integrated over 20 equal sub-steps. The mixer's
instantaneous output is a square wave of swing V0 set by the exclusive OR of
the reference and the divided clock. Its average over each sub-step is taken
exactly from the two waveforms' edge times, and its mean over a period follows
the fitted characteristic ``mean_v`` against the divided-clock delay from
quadrature. Outside the fitted span of delays the characteristic is the ideal
triangle scaled to meet the table at each end, so the model also runs far from
lock. V0 is the table's slope near zero times T/4. With mute the output is
``mute_v``, and trim plus or minus adds or subtracts ``trim_v``.

The mixer bench (``mixer``) measures the same characteristic on the circuit,
with the reference through refbuf, the divided clock through kit inverters
and the amplifier and intdump as loads. Its figures below are schematic, from
runs at tt, slow and fast on commit 9eacf11. The phase gain Kpd is the slope
of the mean differential output over five delays 0.2 ns apart around
quadrature, and the zero is the delay of ``div`` after ``refo`` at which that
mean crosses zero, less a quarter period. The trim step is the muted output
step with ``trim_p`` set, as a phase at that Kpd, and ``trim_m`` gives the
same step, negative, to within 0.001 rad.

The fit's delay axis and the model's phase error count from the reference pin,
while the mixer bench and the transistor loop runs count from ``refo``, after
the reference buffer. The model therefore settles later of quadrature than
the transistor loop by about the buffer's delay: its cold starts settle 126
to 175 ps late over the last 100 cycles, where the settling runs' lock point
is -6.4 to 5.0 ps (model and loop benches of the ``.ci/run`` rehearsal on
commit 351260f). The buffer's delay from ``ref`` to ``refo`` was 256, 323 and
210 ps at tt, slow and fast with 40 fF on each output, and is 207, 267 and
166 ps since ``refo`` drives one mixer gate (``refbuf`` bench with the top's
loads, schematic, commit 4781b61; Reference buffer document). The model's comparison with the settling run reads each response from its
own offset before the step, so the offset does not enter it.

======== ========= ========== =========== =========== ========= ======== ========
Corner   Kpd       Zero from  Common mode Swing, each Trim step Muted    Supply
         (V/rad)   quadrature (V)         output      (rad)     offset   (uA)
                   (ps)                   (V p-p)               (mV)
======== ========= ========== =========== =========== ========= ======== ========
tt       0.214     13         0.908       0.333       0.203     0.98     294
slow     0.258     31         0.811       0.397       0.209     1.24     298
fast     0.183     3          1.003       0.287       0.194     0.83     297
======== ========= ========== =========== =========== ========= ======== ========

The amplifier is a cascade of real poles with DC gain A, integrated exactly for
a held input. The v2i gives

   i = I_os(g) + I_L tanh(Gm(g) v / I_L)

at gain code g, where I_L is the fitted half-Gm current divided by sqrt(1/2),
since a tanh law's slope halves at tanh(acosh(sqrt 2)) = sqrt(1/2) of I_L.
The ring's frequency settles through the control-node pole towards

   f = F_band(I_dac(coarse, track)) + Kf_band (i - I_os(16)) + i_n Kf_band

where i_n is the current noise of the v2i, the DAC and the control node, and
F_band is interpolated in DAC current (a parabola through three fitted codes,
linear between more). The plant takes the DAC's state, the coarse and tracking
codes that the logic drives, not the 11-bit code. I_dac is the fit's table,
the current at code 0 plus the coarse part's current at the coarse code plus
the tracking part's at the tracking code, so every cell's and every coarse
step's own error is kept. The ring's fitted codes ran on mirrors of the
nominal DAC, so they stand at the nominal table's currents of their load
split, and a state is looked up at its own table's current. Any run can take
a fixed-seed sample's table in place of the nominal one (``dac_seed``). The
ring table is taken with the v2i at
its code-16 standing current, which is why the standing current of any other
code shifts the frequency (DR-16). The supply term ``supply_hz_per_v`` times the
ripple and the ring's own frequency noise act on the ring directly.

The divided clock rises when the ring phase passes a multiple of N and falls
halfway. The counter clock rises at every fourth ring period. The
integrate-and-dump averages the mixer output over exactly the period, and the
comparator decides 1 when ``intdump.gain`` times that average exceeds the
offset of the chosen mismatch run. By default the plant takes the run with the
largest offset magnitude, and any run can be chosen by its index.

The loop gain of the proportional path is K = Kpd A Gm 2 pi Kf / N, with Kpd the
table's slope near zero in V/rad.

Interface
---------

``Plant(fit, ndiv, seed=1, noise=True, offset_run=None, dac_seed=None)`` is
the plant the logic bench closes its loops around. Its ``dac`` is the pair
(coarse, track). An 11-bit code is still taken, and split as the logic's lines
follow it.

================================================== ===========================================
Call                                               Effect
================================================== ===========================================
``plant.cycle(band, dac, gain, mute, trim)``       advances one reference period with the codes
                                                   the logic drives in it, dac as (coarse,
                                                   track), trim -1, 0 or +1
``plant.shift_reference(seconds)``                 delays every reference edge from the next
                                                   one on
``plant.set_supply_ripple(volts, hertz)``          sine on the supply
``plant.offset_run``                               index of the comparator mismatch run in use
================================================== ===========================================

=================== ==============================================================
Result field        Meaning
=================== ==============================================================
``cnt_edges``       rising counter-clock (VCO/4) edge times in the period (s), from
                    the period's start
``cmp``             decision at the rising reference edge that ends the period, 1
                    when the divided clock lags
``error_s``         divided-clock phase from quadrature at the end of the period
                    (s), positive when it lags
``f_vco_hz``        mean ring frequency over the period
=================== ==============================================================

Noise is drawn per reference period in records of 4096 periods, from the seed.
Flicker noise below 12 kHz is therefore missing from the time-domain runs.

Closed loop
-----------

``ClosedLoop`` closes the plant through ``Accumulator``, a copy of the logic's
accumulator clock for clock. The comparator decides on the rising edge that
ends a period, the decision is captured on the next falling edge, and the DAC
code moves on the rising edge after that. The step is one LSB and halves at
each reversal down to 1/8 LSB (1/64 with ``fine_step``). The value has 11
integer and 7 fraction bits, and a first-order sigma-delta adds the carry of
its fraction to the DAC code. After a decision the sigma-delta takes the value
plus two steps in the decision's direction, as the logic does. ``ClosedLoop``
runs any number of independent copies side by side, each with its own codes,
modulation, supply ripple and noise record.

``step_response(fit, ndiv, band, dac, gain, step_s=1e-9, cycles=30)`` starts
the loop without noise at the given codes and checks lock after 1500 periods.
It then delays the reference by ``step_s`` and returns the divided-edge error
e = t_div - t_ref - T/4 of each following period, from the first delayed
reference edge on, less the mean error over the 20 periods before the step.
A step of +1 ns therefore starts near -1 ns.

``closing_decisions(fit, ndiv, band, dacs, gain, start_errors)`` closes the
loop without noise as the whole-loop bench does, one copy for each DAC code
with its divided edge the given time from quadrature (negative when early),
and returns each copy's decisions. With ``fine=True`` the accumulator starts
at its last step. ``python3 -m model.closing FIT B,D,G`` prints, for codes 2
to 5 LSB either side of the settled code and both start errors, the up share
at cycle 40 and the cycle at which the whole-loop bench's lock window would
open (Loop benches document, section Lock window).

A run counts as locked when every copy has a divided edge in every period of
its last 64, all within a quarter period of quadrature, and each edge moves by
less than 200 ps over that window. The bench also fails when the DAC code comes
within 8 codes of either end. A copy with supply ripple is held to the first
two conditions alone.

Model bench
-----------

The ``model`` bench (``python3 -m benches.model``) runs the block benches of
its corner through ``fit_corner`` and writes ``fit.json`` into the run folder.
The logic's own calibration then runs from reset around the plant at N = 16, 20
and 24 (``cold_start`` of the logic bench), which gives the band, DAC and gain
codes the loop closes at and the cold-start time. A fit with a missing or
garbled figure, a cold start that sets ``cal_fail`` or does not lock, and a
model run that does not lock all fail the bench.

At each N one batch of copies measures the phase transfer. The loop with the
trimmed code and the loop at gain code 16 each run 18 pairs of copies, one
pair a modulation frequency from 0.2 to 8 MHz, with every noise source on. The
two copies of a pair share one noise record and see 5 ps of sinusoidal
reference phase modulation of opposite sign. Half their difference, over 4096
periods after 1500 periods of settling, is the response to the modulation with
the pair's noise cancelled, while the bang-bang comparator still sees the
noise that sets its gain (DR-15). The bandwidth is the first frequency above
the transfer's maximum at which it falls below -3 dB, interpolated in log
frequency, and the peaking is the maximum in dB.

The jitter is an estimate from the fit's noise entries through the loop
linearised at N = 24 (``LinearLoop``). The comparator's gain there is
sqrt(2/pi)/sigma, with sigma the rms of the comparator input in a noisy copy of
the same batch, and the code's lead of two steps adds a proportional term to
the accumulator's integrator. Each source's output density is integrated from
10 kHz to 25 MHz. The ring's table at 1.2 GHz is scaled with the square of the
frequency. The ring's table holds only the stages' own devices. The sources
that all three stages share (the base current and the ``vbt`` line behind it,
the control diode and the pmos-side mirror) are the control node's current
noise, which reaches the ring through Kf and the control-node pole as the
DAC's does. The integral limit cycle is the rms over the same band of the
divided edge in a copy without noise, and the total is the root sum of squares
of all seven. A noisy copy's own divided-edge jitter is printed beside it as a
check of the linearisation. The ripple figure is the peak-to-peak divided-edge
time in a copy without noise and with 20 mV of supply ripple at 1 MHz, so it
contains the limit cycle too.

============================== =====================================================
Figure                         Definition
============================== =====================================================
band_N, dac_N, gain_N          codes at loop closing from the cold start at N
cold_start_N_us                reset to within 100 ps of the final phase at N
cold_start_us                  the same at N = 24
crossover_N_mhz                K/2pi of the proportional path at the trimmed code
bw_N_mhz, bw_untrimmed_N_mhz   closed-loop -3 dB at the trimmed code and at code 16
bw_min_mhz                     smallest bw_N_mhz over N
bw_max_mhz                     largest bw_N_mhz over N
bw_untrimmed_min_mhz           smallest bw_untrimmed_N_mhz over N
bw_untrimmed_max_mhz           largest bw_untrimmed_N_mhz over N
peaking_N_db                   peaking at the trimmed code
peaking_db                     largest peaking_N_db over N
peaking_fine_N_db              peaking with the 1/64 LSB last step, printed only
                               when the 1/8 LSB step peaks by more than 1.5 dB
peaking_fine_db                largest peaking_fine_N_db over N
bw_fine_min_mhz                smallest bandwidth with the 1/64 LSB last step
bw_fine_max_mhz                largest bandwidth with the 1/64 LSB last step
comparator_run                 index of the mismatch run in use
comparator_offset_mv           its input-referred offset
comparator_sigma_mv            rms comparator input in the noisy locked copy at N = 24
jitter_SOURCE_ps               each source's integrated jitter at 1.2 GHz (ring,
                               control, detector, v2i, dac, reference)
limit_cycle_ps                 integral limit cycle at 1.2 GHz, no noise
jitter_ps                      root sum of squares of the seven
jitter_run_ps                  divided-edge jitter of the noisy copy, as a check
ripple_pp_ps                   peak-to-peak divided-edge time with 20 mV at 1 MHz
dac_seed                       the fit's worst DAC sample (largest tracking step)
seed_step_lsb, seed_step_cell  its largest tracking step in its mean cells, and
                               the cell
seed_cell, seed_cell_lsb       the cell with the largest step among those the
                               locked loop switches (16 to 47), and its step
seed_extra_N_ua                held extra control current that puts the lock
                               across seed_cell at N
seed_peaking_N_db              peaking at N on the sample's table, lock across
                               seed_cell
seed_peaking_db                largest seed_peaking_N_db over N
seed_limit_cycle_ps            integral limit cycle at 1.2 GHz there, no noise
seed_jitter_ps                 jitter_ps computed the same way there
seed_recentre_coarse,          coarse code c whose re-centring to c + 1 has the
seed_recentre_error_lsb        largest error, and that error, on the sample
seed_recentre_band             band nearest 1.2 GHz at that coarse code
seed_recentre_ps               largest excursion of the divided edge from its
                               settled mean after that re-centring
seed_lock_lost                 1 when that run would lose lock
============================== =====================================================

The seed figures run the loop on the DAC table of the fixed-seed mismatch
sample with the largest tracking step (Design review, DR-39, DR-48, DR-50).
The logic keeps the tracking code within 16 to 48, so the locked loop switches
only cells 16 to 47. A held extra current into the control node, from the band
table and corrected once by a settled run without noise, puts the lock across
the cell with the largest step among those, at each N's band and gain from the
cold start and the coarse code at which that band reaches N times 50 MHz
across that cell, and the peaking, limit cycle and jitter are then computed as
the nominal ones are. The re-centring run closes the loop without noise at N = 24
in the band nearest 1.2 GHz at the coarse code c whose upward re-centring has
the largest error (the coarse step less the 32 cells it stands in for). The
lock is placed two codes below the re-centring, and the extra current then
falls over 4000 cycles by four mean cells, as a drifting ring would, so the
code walks up across the re-centring. The excursion is read from the
re-centring to 1500 cycles after the ramp, against the mean over 200 settled
cycles before it. Lock is lost when that excursion passes the lock window's
100 ps, when the code reaches either end, or when two 64-cycle counts of the
ring divided by four in a row miss N times 16 by more than two, as the lock
detector counts.

``noise_by_source.csv`` in the run folder holds each source's output phase
noise, which ``python3 -m scripts.plot_noise RUN_FOLDER OUTPUT.png`` plots.
For design work the bench also runs on a given fit and given codes:

   python3 -m benches.model --fit FIT.json --out FOLDER --codes 16:B,D,G 20:B,D,G 24:B,D,G

Results
-------

The figures below are model figures from the model bench of the ``.ci/run``
rehearsal on commit 351260f, which fits the block benches at each corner
(ring extracted with capacitance only, other blocks schematic) and takes the
codes from the logic's cold start around the plant. Jitter figures are
estimates.

========================= ==================== ==================== ==================== =============
Figure                    tt (N = 16/20/24)    slow (N = 16/20/24)  fast (N = 16/20/24)  limit
========================= ==================== ==================== ==================== =============
band                      11, 6, 3             6, 3, 0              15, 12, 8
DAC code at closing       987, 940, 928        1042, 1191, 871      375, 976, 1118
gain code                 12, 12, 13           10, 11, 12           12, 14, 14
cold start (us)           34.8, 35.4, 35.5     35.8, 35.4, 35.5     34.0, 34.8, 35.5     40
crossover K/2pi (MHz)     2.02, 1.93, 1.99     2.02, 1.99, 1.94     2.06, 2.02, 1.91
bandwidth, trimmed (MHz)  3.06, 2.93, 3.01     3.30, 3.20, 3.19     2.94, 2.82, 2.65     2.25 to 3.75
bandwidth, code 16 (MHz)  4.31, 4.08, 3.79     5.28, 4.76, 4.27     4.02, 3.27, 3.04     printed
peaking, 1/32 LSB (dB)    0.55, 0.56, 0.46     0.42, 0.46, 0.53     0.66, 0.39, 0.42     1.5
peaking, 1/8 LSB (dB)     1.74, 1.78, 1.71     1.71, 1.67, 1.71     1.93, 1.67, 1.81     printed
========================= ==================== ==================== ==================== =============

========================= ========= ========= ========= ======
Jitter at 1.2 GHz (ps)    tt        slow      fast      limit
========================= ========= ========= ========= ======
control node              14.2      12.0      16.8
ring stages               6.5       6.4       6.4
detector                  3.7       2.5       5.5
v2i                       1.6       1.7       1.4
DAC                       1.3       1.2       1.5
reference floor           0.3       0.3       0.3
integral limit cycle      1.0       0.9       1.1       3
total, root sum squared   16.2      14.0      18.9      12
noisy copy's own edge     16.8      14.4      19.8
========================= ========= ========= ========= ======

The comparator runs with mismatch run 5 at every corner, whose offset is the
largest of the eight (-3.70 mV at tt, -10.7 mV at slow, -4.48 mV at fast).
With 20 mV of supply ripple at 1 MHz the divided edge moves 1512 ps peak to
peak at tt, 1957 ps at slow and 1129 ps at fast, because the ring has no
regulator.

The trimmed bandwidth stays inside its window at every corner, while gain
code 16 would put it at up to 5.3 MHz. The 1/8 LSB step peaks by up to
1.9 dB, as DR-15 expects, and the 1/32 LSB step (``fine_step`` in these
runs) kept the peaking under 0.7 dB. The table was taken with a last step
of 1/32 LSB, before the ring was scaled for noise. The comparator acts as a
gain of sqrt(2/pi)/sigma, so the scaled ring's lower jitter raised the
integral path's gain about 2.5 times, and the fine step was halved to 1/64
LSB. On this branch's schematic ring at slow and N = 20 the model read 3.82
MHz, 1.20 dB, a 1.09 ps limit cycle and 6.72 ps of jitter with 1/32, and
3.43 MHz, 0.64 dB, 0.90 ps and 6.93 ps with 1/64 (model figures, fit of the
model bench at slow). The table has not been rerun with the 1/64 step. The control node's current noise sets most of the
jitter. On the ring before its inverters and DAC span changed, 14.4 ps of the
control node's 15.9 ps at tt was the flicker noise of the control diode
``xnd`` and 5.5 ps that of the mirror ``xnm`` through ``vpg``, from a
per-device ``.noise`` breakdown of the bench's control-node deck weighted by
the loop. A 1 um control diode and pmos leg brought the total to 11.9 ps at
tt and 13.2 ps at fast but moved the ring with temperature, and was not kept
(design failures).

.. image:: plots/noise_by_source_tt.png

The plot (``python3 -m scripts.plot_noise RUN/mixlock/spec/model/tt
doc/plots/noise_by_source_tt.png``, or ``make noise_plot`` on the model bench's
own run) shows each source's output phase noise in the typical corner's run.

Fit file
--------

One JSON file per corner holds every parameter. All values are SI. The loader
``load_fit(path)`` raises ``FitError`` on a missing field, a wrong type or
length, a value that is not finite, and a file that is not valid JSON. Fields
not listed are kept in ``fit.extra``.

=============================== ===============================================
Field                           Content
=============================== ===============================================
generated_by, view              text; the view names the extracted blocks
corner                          name, process, vdd, temp, res, cap
fref_hz                         reference frequency
mixer.delay_s, mixer.mean_v     mean differential mixer output over whole
                                periods against the divided-clock delay from
                                quadrature, 9 points at least, over -1.5 to
                                +1.5 ns at least, ascending
mixer.mute_v, mixer.trim_v      mean output with mute on, and the output step
                                of trim plus at quadrature
amp.gain, amp.poles_hz          DC gain and real poles to the v2i input
v2i.gm_a_per_v, v2i.offset_a    Gm and standing current at each of 32 codes
v2i.limit_a                     output current at which Gm has halved
ring.dac_code, ring.f_hz        frequency of each of 16 bands at the listed DAC
                                codes, from 0 to full scale
ring.kf_hz_per_a                gain of each band to the fine current
ring.supply_hz_per_v            supply sensitivity near 1.2 GHz
ring.pole_hz                    control-node pole
dac.zero_a, dac.lsb_a           current at code 0, and the mean tracking cell
dac.coarse_a                    current at each of 64 coarse codes above code
                                0, tracking code 0; ascending
dac.track_a                     current at each of 65 tracking codes above
                                tracking code 0, coarse code 31; ascending
dac.seeds, dac.worst_seed       the same tables at each fixed-seed mismatch
                                sample (optional), and the seed with the
                                largest tracking step
comparator.offset_v, .seeds     offsets of 8 fixed-seed mismatch runs
intdump.gain                    comparator input per volt of mean mixer output
noise.ring_dbc_per_hz           free-running ring at 1.2 GHz, stages' own devices
                                (offset_hz, value)
noise.detector_v2_per_hz        at the v2i input (freq_hz, value)
noise.v2i_a2_per_hz,            output current noise (freq_hz, value)
noise.dac_a2_per_hz
noise.control_a2_per_hz         shared sources as a current into ctl (freq_hz,
                                value)
noise.reference_dbc_per_hz      reference floor
=============================== ===============================================

The model's signs are those of the circuit. ``mean_v`` rises with the delay
(a lagging divided clock), a positive v2i input raises the fine current, and
the fine current raises the frequency. A fit whose signs differ gives a loop
that does not lock.

Limits of the model
-------------------

Noise densities are interpolated in log frequency and log value, held beyond
their tables, except the ring's, whose end slopes are carried on. The detector
noise also reaches the comparator, referred to the mixer output through the
amplifier's DC gain. The ring's noise is taken at 1.2 GHz for every band and
scaled with the square of the frequency. The control node's current noise is
taken at the band nearest 1.2 GHz and used at every band with that band's Kf,
and the ``vbt`` noise in it and in the DAC's current add in power, although
both come from the same line. The comparator has no noise or
metastability of its own beyond what the detector noise gives it, and its
decision has no hysteresis. Supply ripple acts on the ring alone.
