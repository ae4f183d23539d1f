Dividers
========

The feedback divider is two divide-by-2 stages (``circuits/div2.spice``)
followed by a divide-by-4/5/6 (``circuits/div456.spice``), so the ring is
divided by N = 16, 20 or 24. The output buffer's ``clk_div`` clocks the first
divide-by-2, whose ``q`` clocks the second. The second stage's ``q`` is
``cnt_clk``, which clocks both the divide-by-4/5/6 and the logic's frequency
counter. The divide-by-4/5/6 drives ``div`` and ``div_b`` into the mixer's
quad gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - ``div2``
     - ``clk q qb vdd vss``
   * - ``div456``
     - ``clk nsel0 nsel1 div div_b vdd vss``

.. list-table:: Ratio select
   :header-rows: 1

   * - ``nsel1``
     - ``nsel0``
     - div456
     - N
   * - 0
     - 0
     - 4
     - 16
   * - 0
     - 1
     - 5
     - 20
   * - 1
     - 0
     - 6
     - 24

Circuits
--------

Each divide-by-2 is a true single-phase clock (TSPC) flip-flop that
toggles, with minimum-length devices and an output inverter sized for the
next stage's clock. Its stage-1 input is ``qb``, two inverters after the
stage-3 node ``y``. When ``y`` itself was fed back, it began to rise while
the precharged node ``n2`` was still falling, and the input left its rail
2.6 ps before ``n2`` had settled (a development run of the div456 bench's
race run at tt, with 5 ps steps). The two inverters hold the input until the evaluation has ended.

The divide-by-4/5/6 is a shift register of three static master-slave
flip-flops with a static next-state gate, and a retiming gate that gives
50 % duty at divide-by-5. Its clock is ``cnt_clk``, at most 0.63 GHz, so
static flip-flops cost no speed and hold their state at any clock rate,
whatever the leakage. Each flip-flop is a C2MOS master and slave with clocked
feedback, run from two local clock phases, ``ckb`` and ``ck``, that are
buffered once from ``clk`` for all three. The block has 106 devices, 45 more
than the TSPC shift register it replaces. Every power-up state joins the
count (``start_ok`` of the div456 bench).

A slave opens on ``ckb``, one inverter before ``ck`` shuts the next
flip-flop's master, so a shift input that falls is the one that races. Two
minimum inverters delay each shift input (``d1`` from ``q0b``, ``d2`` from
``q1``). Without them ``q0b`` left its rail 8 ps after ``ck`` had settled at
tt. The next-state gate reads ``q2`` through an inverter for the same reason,
since taken from the slave node it moved ``d0`` 38 ps after ``ck`` had
settled at fast.

Race margin
-----------

The race margin of a flip-flop is the time from the end of its own
evaluation of a rising clock edge to the moment its data input leaves its
rail by 10 % of the supply after that edge. The end of the evaluation
depends on the flip-flop.

.. list-table::
   :header-rows: 1

   * - Flip-flop
     - Data input
     - Evaluation ends when
   * - div456 flip-flops 0 to 2, input falling
     - ``d0``, ``d1``, ``d2``
     - ``ck`` is within 10 % of the supply (the master's pull-up stack is shut)
   * - div456 flip-flops 0 to 2, input rising
     - ``d0``, ``d1``, ``d2``
     - ``ckb`` is within 10 % of ground (the master's pull-down stack is shut)
   * - divide-by-2
     - ``qb``
     - ``n2`` is within 10 % of ground

The divide-by-2 races only on the edges where ``n2`` discharges, and an
``n2`` that does not reach 10 % of ground before the next edge gives a
negative margin. A margin of zero or less is a race, and the row
``div456_race_margin`` asks for 10 ps, two time steps of the run.

The margins are read at the top of the corner's span, the ring's highest
frequency plus 20 % (2.014, 1.643 and 2.507 GHz at tt, slow and fast). A
deck cannot tell which corner it runs at, so the benches pick the frequency
by the supply (1.8, 1.71 and 1.89 V). At the crossings the same rule gives
1.643 GHz at 1.71 V and 2.507 GHz at 1.89 V. The margin is a delay between
nodes within one edge, so it hardly depends on the clock rate.

The div456 bench reads its three flip-flops (``race_div456_ps``) and the
divide-by-2 that drives ``cnt_clk`` (``race_div2_ps``) in one transient at
divide-by-5, which uses both product terms of the next-state gate, with
5 ps steps, 6 counter clocks to settle and 12 to read. ``race_margin_ps`` is
the worse of the two. The transient must also divide right (every rising
edge of ``div`` a whole number of ratios of counter clocks after the first),
or ``race_margin_ps`` reads -1000. The div2 bench reads both stages of its
cascade in one transient of 40 input periods with 5 ps steps.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Figures
   * - ``div2`` (``benches/blocks/div2.sp``)
     - the two divide-by-2 stages from an ideal clock with 100 ps edges, 15 fF on ``cnt_clk``, frequency search, current at 1.2 GHz and the race run
     - ``f_max_ghz``, ``f_min_ok``, ``i_ua``, ``race_margin_ps``
   * - ``div456`` (``benches/blocks/div456.sp``)
     - divide-by-4/5/6 clocked through the second divide-by-2 as in the top, 8 fF on ``cnt_clk`` and 19 fF on each output, every ratio from each power-up state and the race runs
     - ``ratio_n4`` to ``ratio_n6``, ``duty_n4_pct`` to ``duty_n6_pct``, ``f450_ok``, ``start_ok``, ``i_ua``, ``race_div456_ps``, ``race_div2_ps``, ``race_margin_ps``
   * - ``dividers`` (``benches/dividers.sp``)
     - three whole chains side by side, one for each ratio, each behind its own output buffer, over 22 input frequencies from 0.35 to 2.6 GHz
     - ``f_low_16_ghz`` to ``f_high_24_ghz``, ``f_low_ghz``, ``f_high_ghz``, ``fail_points``

Divider deck
------------

The three chains are loaded as in the top. The corrector input and the
counter clock input are 5 fF each, the mixer's quad gates 15 fF on ``div``
and on ``div_b``, and the top's wire estimates are added on ``clk_dcc``,
``clk_div``, ``cnt_clk``, ``div`` and ``div_b``. The three ring phases are
ideal full-swing sines, because the schematic ring at tt and 0.99 GHz
swings within 30 mV of the rails and rises from 20 to 80 % in 0.22 of its
period, which a sine matches (0.21) without the breakpoints of a ramp.

The input frequencies step by about 10 % and are the same at every corner.
Each one runs its own transient of 84 input periods, 12 to settle (in
development runs the chains divided correctly from the sixth) and a window
of 72, which holds three output periods at N = 24. In the window, every rising edge of ``half``,
``cnt_clk`` and ``div`` in each chain must fall a whole number of its stage's
ratio of input periods after the first, within a quarter of an input period,
the window must hold at least as many edges as its length allows, and the
node must swing to within 10 % of each rail. A ratio's range is the
contiguous run of passing frequencies around 1.2 GHz. A ratio that fails at
1.2 GHz reports 99 GHz as its lowest frequency and 0 as its highest, so that
both of its corner's rows fail. ``fail_points`` counts failing points of all
three ratios over the whole list.

The step is at most 40 ps, and a 25th of the input period above 1 GHz.
The deck does not read race margins, which need steps of 5 ps or less.

The div456 bench's counter clock comes from the second divide-by-2 itself,
clocked at twice the counter rate by an ideal source through an inverter
sized as the first stage's ``q`` driver. ``cnt_clk`` carries the top's wire
estimate (3 fF) and the logic's counter input (5 fF) besides the
divide-by-4/5/6's own clock input. The ratio and start-up runs step at a
50th of the counter clock period and at 60 ps, and only the race runs at 5 ps.

The tests in ``tests/test_dividers_deck.py`` run the deck's measurement on
ideal sources in place of the chains, and those in
``tests/test_divider_race.py`` do the same for the race-margin sections of
both block benches.

Results
-------

Every figure below is from ``signoff sim`` runs, one bench
and one corner at a time, on the circuits of commit 08ad4fd (schematic
dividers and output buffers). The crossings are those of the crossing
corners document, run from the configuration that ``scripts/corners.py``
writes.

Race margins
~~~~~~~~~~~~

The race margins are from the div456 bench and the div2 bench at every
corner and crossing. The ring frequency is the one the benches pick by the
supply, and the div456 bench's counter clock runs at a quarter of it.

.. list-table:: Race margins (schematic)
   :header-rows: 1

   * - Corner
     - Ring frequency (GHz)
     - div456 flip-flops (ps)
     - cnt_clk divide-by-2, div456 bench (ps)
     - both divide-by-2 stages, div2 bench (ps)
     - div2 ``f_min_ok``
   * - tt
     - 2.014
     - 90.7
     - 101.9
     - 78.6
     - 1
   * - slow
     - 1.643
     - 128.5
     - 128.5
     - 99.0
     - 1
   * - fast
     - 2.507
     - 59.9
     - 78.6
     - 61.4
     - 1
   * - slow_cold (ss, 1.71 V, -40 °C)
     - 1.643
     - 140.8
     - 143.6
     - 109.7
     - 1
   * - fast_hot_low (ff, 1.71 V, 125 °C)
     - 1.643
     - 70.9
     - 85.1
     - 66.8
     - 1
   * - slow_passive_low (ss, 1.71 V, 125 °C)
     - 1.643
     - 128.5
     - 128.5
     - 99.0
     - 1
   * - fast_passive_high (ff, 1.89 V, -40 °C)
     - 2.507
     - 59.9
     - 78.6
     - 61.4
     - 1
   * - sf_cold (sf, 1.71 V, -40 °C)
     - 1.643
     - 104.6
     - 119.0
     - 93.5
     - 1
   * - sf_hot (sf, 1.71 V, 125 °C)
     - 1.643
     - 90.2
     - 106.0
     - 82.4
     - 1
   * - fs_cold (fs, 1.71 V, -40 °C)
     - 1.643
     - 108.7
     - 114.7
     - 87.3
     - 1
   * - fs_hot (fs, 1.71 V, 125 °C)
     - 1.643
     - 107.0
     - 103.2
     - 80.4
     - 1

The worst margin is 59.9 ps, in the div456 flip-flops at fast, against the
row's 10 ps. The passive corner does not reach these blocks, so
slow_passive_low reads as slow and fast_passive_high as fast. Every
race run divided right at the top of its span.

Divider deck
~~~~~~~~~~~~

The deck's ring phases are ideal. The span is the ring's range on the drawn
ring at the corner and both its temperature extremes (Oscillator, Results),
with 20 % added at the top. Every ratio passed at every point of the list in
every run, so the ranges are the list's ends and ``fail_points`` was 0.

.. list-table:: Divider deck (schematic)
   :header-rows: 1

   * - Corner
     - Passing range, N = 16, 20 and 24 (GHz)
     - Span required (GHz)
     - Wall time
   * - tt
     - 0.35 to 2.6
     - 0.544 to 2.014
     - 5.6 min
   * - slow
     - 0.35 to 2.6
     - 0.398 to 1.643
     - 4.2 min
   * - fast
     - 0.35 to 2.6
     - 0.701 to 2.507
     - 8.9 min
   * - fast_hot_low (ff, 1.71 V, 125 °C)
     - 0.35 to 2.6
     - not run
     - 4.4 min
   * - sf_cold (sf, 1.71 V, -40 °C)
     - 0.35 to 2.6
     - not run
     - 6.5 min
   * - sf_hot (sf, 1.71 V, 125 °C)
     - 0.35 to 2.6
     - not run
     - 4.8 min
   * - fs_cold (fs, 1.71 V, -40 °C)
     - 0.35 to 2.6
     - not run
     - 5.7 min
   * - fs_hot (fs, 1.71 V, 125 °C)
     - 0.35 to 2.6
     - not run
     - 4.3 min

The ring's range has not been run on the drawn ring at the crossings or at
sf and fs. At fs, 1.71 V and 125 °C the TSPC divide-by-4/5/6 counted 3 clocks
at every ratio below about 0.5 GHz input, and at ff, 1.71 V and 125 °C a
TSPC divide-by-2 stopped dividing at 0.35 GHz (Design review, DR-40). Both
chains now divide at 0.35 GHz there, the list's lowest point and below the
ring's lowest frequency at every locked corner (0.398 GHz, slow). The
divide-by-2 keeps its dynamic nodes. Its own bench divides at 0.3 GHz
(``f_min_ok``) at every corner and crossing of the race-margin table, so no
keeper was added. The wall times were taken on a machine shared with other
simulations.

Block benches
~~~~~~~~~~~~~

.. list-table:: Block benches at the locked corners (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - div456 ``ratio_n4``
     - 4
     - 4
     - 4
   * - div456 ``ratio_n5``
     - 5
     - 5
     - 5
   * - div456 ``ratio_n6``
     - 6
     - 6
     - 6
   * - div456 ``duty_n4_pct``
     - 50.3 %
     - 50.3 %
     - 50.1 %
   * - div456 ``duty_n5_pct``
     - 50.0 %
     - 49.9 %
     - 49.7 %
   * - div456 ``duty_n6_pct``
     - 50.2 %
     - 50.2 %
     - 50.0 %
   * - div456 ``f450_ok``
     - 1
     - 1
     - 1
   * - div456 ``start_ok``
     - 1
     - 1
     - 1
   * - div456 ``i_ua``
     - 25.6 uA
     - 25.4 uA
     - 26.5 uA
   * - div2 ``f_max_ghz``
     - 3.5 GHz
     - 3.5 GHz
     - 3.5 GHz
   * - div2 ``f_min_ok``
     - 1
     - 1
     - 1
   * - div2 ``i_ua``
     - 50.6 uA
     - 50.0 uA
     - 51.5 uA

The div456 bench reads its current at 300 MHz and divide-by-5. The div2
bench's frequency search ends at 3.5 GHz, so ``f_max_ghz`` is a lower bound.
The div456 bench took 79 to 95 s a corner and the div2 bench 31 to 39 s,
on the same shared machine.
