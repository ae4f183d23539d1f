Logic bench
===========

The logic bench runs ``mixlock_ctrl`` in Icarus Verilog under cocotb and
closes its loops around the plant of the loop model (``model.Plant``), built
from the fit file of each corner. It is the command bench ``logic`` in
``signoff/mixlock.toml`` (``python3 -m benches.logic``), and it also runs the
Icarus reset test. The harness is in ``benches/cocotb_logic/``.

Harness
-------

The harness owns both clocks. On every rising edge of ``clk`` (50 MHz) it reads
``band``, ``dac``, ``gain``, ``mute`` and ``trim_test`` as the logic drives them
for the coming period and advances the plant by one reference period with
those codes. The plant returns the rising edges of the counter clock (VCO/4)
in that period, which the harness places on ``cnt_clk`` to the picosecond, with
each falling edge halfway to the next rising edge. Edges that fall past the
period's end are carried into the next one.

The comparator decision for a period is given on the rising edge that closes
it, and ``cmp`` is driven 2 ns after that edge. The logic registers it on the
following falling edge, so a decision can only reach ``dac`` on the next rising
edge.

=========================== ==================================================
Timing                      Value
=========================== ==================================================
``clk`` period              20 ns, or 20 ns plus the step in the loss case
``cmp`` after rising edge   2 ns
``rst_n``                   low for 4 cycles, released 3 ns after a falling
                            edge
simulator precision         1 ps
=========================== ==================================================

Registers are accessed through the APB port without wait states. Signals are
driven on falling edges, a write completes on the rising edge at the end of its
access cycle, and read data is sampled 0.5 ns before that edge. Transfers run
back to back, so the five writes of the track case complete on the 3rd, 5th,
7th, 9th and 11th rising edge after the reset release. During calibration the
harness polls ``status``, ``count`` and ``code`` in turn.

Each case is one job in a single Icarus run. A job builds a fresh plant from
its fit file with its own fixed seed, optionally shifts the reference phase by
a random amount (the gate phase against ``cnt_clk``), resets the logic and runs
its scenario. The cycle-by-cycle trace and every register read go back to the
bench, which judges them outside the simulator.

Cold start
----------

``benches.logic.cold_start(fit_path, ndiv, seed, folder=None)`` serves the
model bench. It compiles the RTL and runs one calibration from reset in
``folder`` (a temporary folder that is removed afterwards when none is given),
and returns a ``ColdStart`` record.

================= ============================================================
Field             Meaning
================= ============================================================
cold_start_us     time from the reset release to the end of the first period
                  after which the divided-edge error stays within 100 ps of
                  its final value, taken as the mean over the last 100 cycles
band, dac, gain   codes on the outputs in the first unmuted period
cal_fail          cal_fail was asserted
locked            ``locked`` was high at the end of the run
================= ============================================================

The run ends when ``locked`` has held for 200 cycles, when ``cal_fail`` has
held for 100 cycles, or after 3000 cycles (60 us). A run that ends unlocked
gives an infinite ``cold_start_us``. The gate phase is drawn from the seed.

Activity for the flow bench
---------------------------

``benches.cocotb_logic.activity.record(folder, netlist, pdk_root)`` serves the
flow bench. It compiles the routed netlist with the kit's functional cell
models and runs two jobs of the scenario ``activity`` on the typical fit at
N = 24, which calibrates with the port polled and then holds lock with the
port idle. One job ends on the first locked cycle and dumps from reset, the
other dumps 1000 cycles that start 200 cycles after lock. The same jobs run
on the RTL, and the netlist's outputs must equal the RTL's on every cycle.
Because the kit's flip-flop models switch 1 ps after their clock there, the
harness reads the codes 5 ps after the rising edge (``read_delay_ps`` in the
job, 0 in every other run). The power read from these dumps is described in
Logic, section Power from activity.

Cases
-----

The fits are ``tests/cases/fit_slow.json``, ``fit_tt.json`` and
``fit_fast.json``. Variants of a fit (oscillator scaled, all bands given one
band's curve) are written into the run folder. Every seed comes from one
fixed generator.

======================== ========================================================
Case                     Passes when
======================== ========================================================
cold_start_CORNER_nN     at N = 16, 20 and 24 on each fit, the loop locks with
                         ``cold_start_us`` of 40 us or less, the trim step at
                         the chosen codes lies within 18 % of the wanted one
                         (the bandwidth rows' crossover window), and ``result``
                         reads the band and gain the loop closed with
unreachable_slow, _fast  the typical oscillator is scaled so that 1.2 GHz lies
                         20 % beyond its fastest or below its slowest band;
                         ``cal_fail`` rises, and from then on the codes hold,
                         ``mute`` stays 1, ``locked`` stays 0 and ``status``
                         reads busy clear
track_state              band, dac, gain, nsel and track are written from the
                         reset release on; ``mute`` falls within 12 cycles,
                         ``trim_test`` stays 00, the codes at entry are the
                         registers', band and gain never move, the sequencer
                         state and busy stay put, and every count read is a
                         64-cycle lock window
polarity                 the track state is entered with the divided clock
                         lagging and the code 60 LSB low; the first decision is
                         discarded, the next one raises ``dac`` by three LSB
                         (the step and the two-step lead) and every later up
                         decision by one LSB, each exactly one cycle later
count_width              in the typical cold start at N = 24, counts above 1023
                         are read from ``count`` and each equals the ``cnt_clk``
                         edges of a 256-cycle window within 2
dac_preset_CORNER        the target is placed halfway across a bit boundary of
                         every bit of the code, on an oscillator whose bands all
                         have one band's curve; the frequency at the code the
                         loop closes at, muted and at the trimmed gain, is within
                         1.5 MHz of the target
band_boundaries_CORNER   at slow and fast, targets either side of the point
                         midway between adjacent bands at mid-code, by 1.5 % or
                         a quarter of the band step if that is less;
                         ``cal_fail`` only where no band reaches the target, the
                         band kept is the nearer one at mid-code, and the
                         interpolated preset lies between codes 205 and 1842
loss_and_recovery        the typical cold start at N = 24 locks, the reference
                         period then shortens by 1 ns; ``locked`` falls,
                         ``status`` shows lost and never busy, the loop stays
                         unmuted, and after a write of calibrate the
                         calibration runs again and its loop locks within 40 us
                         of the write with lost cleared (the loop may regain
                         lock by itself before the write, which is allowed)
outputs_known            no output of the logic read x or z on any cycle
======================== ========================================================

The frequency of the preset, the nearer band and the trim step come from a
noiseless plant built from the same fit, run muted for 12 cycles at the codes
in question. The interpolated preset is read on the fourth cycle of the trim,
because ``dac`` follows ``trim_test`` by one cycle (the counter waits four
cycles before it opens its gate).
A case that fails is printed as ``FAIL`` and counts in ``failures``.

Reset test
----------

``tests/rtl/reset_tb.sv`` (top ``reset_tb``) is compiled with the RTL in
``rtl/`` except the co-simulation wrapper and run with ``vvp``. Its single
``unknown_outputs = N`` line is printed as it is. A missing testbench, a
compile error, a crash or a missing or repeated line ends the bench with a
non-zero exit.

Figures
-------

===================== =========================================================
Figure                Meaning
===================== =========================================================
unknown_outputs       from the reset test (row ``logic_reset``)
failures              cases that failed (row ``logic_bench``)
cold_start_max_us     the longest cold start of the nine, printed only when all
                      nine locked
preset_error_X_mhz    largest preset error of the sweep at corner X
===================== =========================================================

The bench is run with ``make logic`` or
``signoff sim signoff/mixlock.toml logic --corner tt``. It also takes
``--fits FOLDER`` and ``--out FOLDER``.
