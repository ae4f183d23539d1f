Reference buffer
================

The reference buffer (``circuits/refbuf.spice``) receives the 50 MHz
reference pin and delivers three outputs. ``refo`` and its complement
``refo_b`` drive the two reference gates of the mixer, and ``refc`` clocks
the intdump, the comparator and the logic. Two small inverters receive the
pin, so that its capacitance stays low, and drive a common node ``b``. The
true branch is an inverter followed by the ``refo`` driver. The complement
branch replaces that inverter with an always-on pass gate, which has about
the same delay, so ``refo_b`` switches with ``refo`` in the opposite
direction. ``refc`` is taken from ``b`` through an inverter and a driver of
its own.

Ports
-----

========= ========= =====================================================
Port      Direction Use
========= ========= =====================================================
ref       in        50 MHz reference, CMOS levels
refo      out       mixer reference gate ``rb``, in phase with ``ref``
refo_b    out       mixer reference gate ``ra``, the complement of refo
refc      out       intdump ``clk``, comparator ``clk`` and the logic's
                    ``clk``, in phase with ``ref``
vdd       supply    1.8 V within 5 %
vss       supply    ground
========= ========= =====================================================

The intdump has a ``clk_b`` port that it does not use. The analog top ties
it to ``vss``, so that no load can return to ``refo_b``.

Loads
-----

Both mixer drivers must carry equal loads, and nothing other than the mixer
may be joined to ``refo`` or ``refo_b``. When one output carries more than
the other, their edges part, both halves of the mixer's reference pair are
off together at one reference edge, and the tail node collapses and recovers
once a period. That disturbs the bias lines at the reference rate and moves
the detector's zero with the corner. The analog top brings ``refo`` out as a
port only so that the testbenches can read the loop's phase at the mixer.
Outside the top it must stay unloaded, and the logic is clocked from
``refc``.

============ ============================================================ =========
Output       Load in the analog top                                       Estimate
============ ============================================================ =========
refo         nand2 input of the mixer's reference drive (2 um nmos and    14 fF
             pmos) and 6 fF of wire
refo_b       the same gate of the other half and 6 fF of wire             14 fF
refc         intdump toggle and reset switches, comparator clock delay    60 fF
             inverter (l = 2 um), the logic's clock input and 8 fF of
             wire
============ ============================================================ =========

The true branch's inverter (0.52 um nmos, 1.6 um pmos) is slightly wider than
the pass gate, so that nodes ``c`` and ``d`` move together with these loads.
The mixer drivers keep 1 and 2.4 um, which gives ``refo`` edges of 67 to
91 ps (10 to 90 %) at the corners and crossings. The ``refc`` driver (1.5 and 3.6 um)
carries about four times their load, with edges of 130 to 186 ps. Its input
sits on ``b``, which both mixer branches share, so it delays both branches
alike.

Bench
-----

The refbuf bench (``benches/blocks/refbuf.sp``) drives ``ref`` through
50 ohm with 100 ps edges and loads each output with the blocks of the analog
top: the mixer with its divided-clock inputs held, the intdump on the mixer
outputs, the comparator on the intdump, a kit inverter (2 and 4 um) for the
logic's clock input, and the wire estimates above. It reads the third
period at half the supply and fails when any measure is missing.

============== =============================================================
Figure         Meaning
============== =============================================================
duty_pct       high time of ``refo`` over its period
skew_ps        worst of skew_rise_ps and skew_fall_ps
skew_rise_ps   rising ``refo`` against falling ``refo_b``
skew_fall_ps   falling ``refo`` against rising ``refo_b``
delay_ps       ``ref`` to ``refo``, rising edges
refc_lag_ps    ``refo`` to ``refc``, rising edges
edge_refo_ps   10 to 90 % rise time of ``refo``
edge_refc_ps   10 to 90 % rise time of ``refc``
i_ua           mean supply current of the buffer alone
============== =============================================================

Results
-------

The figures below are from ``signoff sim`` of the refbuf bench on commit
4781b61, schematic, at the locked corners and at the crossings of the
configuration that ``scripts/corners.py`` writes (Crossing corners
document).

================= ========= ========= ========= ======== ========== ========== ===========
Corner            skew (ps) rise (ps) fall (ps) duty (%) delay (ps) refc lag   supply (uA)
                                                                    (ps)
================= ========= ========= ========= ======== ========== ========== ===========
tt                0.95      0.95      0.46      49.94    207        55         9.6
slow              2.16      2.16      1.99      49.96    267        69         9.4
fast              0.89      0.18      0.89      49.94    166        45         9.9
slow_cold         4.91      4.91      3.31      49.91    265        70         8.7
fast_hot_low      3.62      0.25      3.62      49.94    197        51         10.4
slow_passive_low  2.16      2.16      1.99      49.96    267        69         9.4
fast_passive_high 0.89      0.18      0.89      49.94    166        45         9.9
================= ========= ========= ========= ======== ========== ========== ===========

Before the clock driver was split off, ``refo`` also clocked the intdump,
the comparator and the logic. The same bench with those loads and 8 fF of
wire joined to ``refo`` read the skew below on the earlier buffer (commit
e623dfc, schematic). Its former bench, with 40 fF on each output, read
0.18, 15.4 and 8.8 ps at tt, slow and fast on the same commit.

================= ========= ========= =========
Corner            skew (ps) rise (ps) fall (ps)
================= ========= ========= =========
tt                81.4      81.4      73.3
slow              102.8     93.4      102.8
fast              74.4      74.4      58.8
slow_cold         100.5     100.5     75.7
fast_hot_low      84.2      78.1      84.2
slow_passive_low  102.9     93.4      102.9
fast_passive_high 74.4      74.4      58.6
================= ========= ========= =========

The chain bench at tt shows what the equal edges remove. The 50 MHz part of
the v2i's output current fell from 22.4 to 11.7 nA and the 100 MHz ripple on
``vbn`` from 77.1 to 5.0 uV (commits e623dfc and b62d622, schematic). The
slower quad edges that the mixer has since gained (below) raise that ripple
again to 52.9 uV on commit 4781b61, with the 50 MHz current at 12.6 nA. The
row ``prop_ripple`` reads -55.1 dB there, against -56.1 dB on commit e623dfc
and its limit of -34 dB.

Detector zero
-------------

The detector bench (``benches/detector.sp``) runs the buffer, the mixer, the
intdump and the comparator as the analog top wires them and finds the delay
of ``div`` after quadrature, counted from ``refo`` at the mixer's pins, at
which the integral path's up share crosses 50 %. The project row
``detector_zero`` holds it within ±20 ps.

With the unequal loads, ``refo_b`` switched 58 to 103 ps ahead of ``refo``,
which moved the mixer's effective reference edge early by part of that
skew. Equal edges removed that shift and uncovered the mixer's own lag. Its
reference pair switches later than its quad, because the pair's current must
first settle the quad's common-source node, so the zero moved to +15.6 to
+32.8 ps. A 2 x 2 um MIM capacitor on each quad gate now delays the quad by
about as much (``circuits/mixer.spice``). The mixer bench at tt reads the same Kpd
of 0.214 V/rad on commits e623dfc and 4781b61, its zero moved from 13.3 to
2.8 ps, and its supply current rose from 293.8 to 295.6 uA.

All figures are ``signoff sim`` of the detector bench, schematic, at the
locked corners and at the crossings of ``scripts/corners.py``.

================= ============ ============ ============
Corner            e623dfc      b62d622      4781b61
================= ============ ============ ============
tt                -7.8 ps      +15.6 ps     0.0 ps
slow              -4.7 ps      +32.8 ps     0.0 ps
fast              -10.9 ps     +27.5 ps     +12.5 ps
slow_cold         -21.9 ps     +28.1 ps     -4.7 ps
fast_hot_low      -9.4 ps      +18.8 ps     +1.6 ps
slow_passive_low  -7.8 ps      +28.1 ps     +1.6 ps
fast_passive_high -15.6 ps     +25.0 ps     +6.3 ps
================= ============ ============ ============

Commit e623dfc is the earlier buffer with ``refo`` loaded by the integral
path and the logic, b62d622 adds the separate clock driver, and 4781b61 has
the capacitors on the quad gates (added in 8b3b0b3) and the final sizes of
the buffer's true branch. The bench sweeps in steps that halve to
1.6 ps, which sets the resolution of each figure.
