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

Each divide-by-2 is a true single-phase clock (TSPC) flip-flop whose
output is fed back to its own input, with minimum-length devices and an
output inverter sized for the next stage's clock. The fed-back node can only
change after the evaluated node has, so the toggle has no hold race.

The divide-by-4/5/6 is a shift register of three TSPC flip-flops with a
static next-state gate, and a retiming gate that gives 50 % duty at
divide-by-5. Every power-up state joins the count (``start_ok`` of the
div456 bench). The first two flip-flops form a plain shift register, so the
second flip-flop's input changes while that flip-flop is still evaluating
the same edge. The evaluation wins, but the held-high output ``q1`` dips during the
clock edge. In development runs of the divider deck at 0.35 GHz and ff,
1.89 V, 27 °C with a 14 ps step (schematic), ``q1`` fell to 1.29 V on every
edge where it stays high, and the evaluated node discharged fully.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Figures
   * - ``div2`` (``benches/blocks/div2.sp``)
     - the two divide-by-2 stages from an ideal clock with 100 ps edges, 15 fF on ``cnt_clk``
     - ``f_max_ghz``, ``f_min_ok``, ``i_ua``
   * - ``div456`` (``benches/blocks/div456.sp``)
     - divide-by-4/5/6 from an ideal clock, 15 fF on each output, every ratio from each power-up state
     - ``ratio_n4`` to ``ratio_n6``, ``duty_n4_pct`` to ``duty_n6_pct``, ``f450_ok``, ``start_ok``, ``i_ua``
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

The step is at most 40 ps, and a 25th of the input period above 1 GHz. At
0.35 GHz a step of a 25th of the period (114 ps) resolved the shift
register's edge race wrongly at ff, 1.89 V, 27 °C, and one divide-by-5
period in five came out four counter clocks long. Steps of 57 ps and shorter gave the
right count, and 40 ps gives the dip of ``q1`` within 0.16 V of a 14 ps run.

The tests in ``tests/test_dividers_deck.py`` run the deck's measurement on
ideal sources in place of the chains.

Results
-------

Every figure below is from ``signoff sim`` runs of the divider deck on
commit bacf7d6, one corner at a time (schematic dividers and output
buffers, ideal ring phases). The temperature extremes are ``--at temp`` runs
of the same deck at the slow and fast corners. The span is the ring's range
on the drawn ring at the corner and both its temperature extremes
(Oscillator, Results), with 20 % added at the top. Every ratio passed at
every point of the list, so the ranges are the list's ends and the margins
are lower bounds.

.. list-table:: Divider deck (schematic)
   :header-rows: 1

   * - Corner
     - Passing range, N = 16, 20 and 24 (GHz)
     - Span required (GHz)
     - Margin below (GHz)
     - Margin above
     - Wall time
   * - tt
     - 0.35 to 2.6
     - 0.544 to 2.014
     - 0.194
     - 29 %
     - 6.0 min
   * - slow (125 °C)
     - 0.35 to 2.6
     - 0.398 to 1.643
     - 0.048
     - 58 %
     - 5.0 min
   * - slow at -40 °C
     - 0.35 to 2.6
     - 0.398 to 1.643
     - 0.048
     - 58 %
     - 5.6 min
   * - fast (-40 °C)
     - 0.35 to 2.6
     - 0.701 to 2.507
     - 0.351
     - 3.7 %
     - 11.2 min
   * - fast at 125 °C
     - 0.35 to 2.6
     - 0.701 to 2.507
     - 0.351
     - 3.7 %
     - 5.5 min

``fail_points`` was 0 in every run. The wall times were taken on one core of
a machine shared with other simulations, and exceed the 2 minutes a corner
of the plan. The fast corner at -40 °C takes twice as long as the others,
because its transients need about twice as many Newton iterations a time
point (11.8 against 5.4 at tt in development runs at 0.35 GHz).
