Crossing corners
================

The locked corners pair each process corner with one supply, one temperature
and one passive corner: slow is ss, 1.71 V, 125 °C with resistors and
capacitors high, fast is ff, 1.89 V, -40 °C with both low. The
specification's ranges also allow the crossings below, where a block can
lose headroom or speed that the locked corners do not show.

================== ======= ====== ====== ======================
Crossing           Process Supply Temp   Resistors, capacitors
================== ======= ====== ====== ======================
slow_cold          ss      1.71 V -40 °C high
fast_hot_low       ff      1.71 V 125 °C low
slow_passive_low   ss      1.71 V 125 °C low
fast_passive_high  ff      1.89 V -40 °C high
================== ======= ====== ====== ======================

Run
---

``make corners`` runs ``scripts/corners.py``, which writes
``build/corners/crossings.toml`` from ``signoff/mixlock.toml`` and its
locked limits: the same cells, schematics and benches, the four crossings in
place of the locked corners, and every row whose figure comes from one of
those benches. It then runs ``signoff sim`` on that configuration with two
ngspice runs at a time and leaves the log in ``build/corners/crossings.log``
and each run's deck and log under ``build/corners/signoff/spec``. The locked
configuration is not changed.

The benches are each block's own bench in ``benches/blocks``, the ring bench
and the detector bench, each run once at each crossing. A second ``signoff
sim`` runs the two divider benches and the divider deck at the kit's
skewed process corners (Dividers at sf and fs, below). A row keeps its
limits but loses its ``corners`` and ``samples`` keys, and a swept parameter
other than temperature or supply is run at its last value only, so the
corrector runs at 1.2 GHz with an input duty of 58 %. Rows are judged by
``signoff sim``. Benches with no row pass when ngspice ends without an error
and every measure is found.

Results
-------

The run below is ``make corners`` on commit c4592d5, every block as a
schematic (the circuits of this release's last sign-off run). ``make
corners`` exits non-zero because three rows are missed at one crossing each.
It has not been rerun since the ring was drawn and its stage current raised,
so the ring's rows below are those of the schematic ring.

Rows judged at the crossings (schematic):

============== ============= ========= ============ ================ =================
Row            Limit         slow_cold fast_hot_low slow_passive_low fast_passive_high
============== ============= ========= ============ ================ =================
range_low      at most 0.8   0.371 GHz 0.643 GHz    0.628 GHz        0.418 GHz
range_high     at least 1.2  1.473 GHz 2.084 GHz    1.742 GHz        1.989 GHz
band_overlap   at least 10   72.2 %    73.2 %       73.7 %           62.9 %
band_step      at most 40    35.1 %    28.2 %       28.8 %           41.4 %
duty           47 to 53      51.3 %    50.5 %       50.7 %           51.0 %
detector_zero  -20 to 20     -21.9 ps  -9.4 ps      -7.8 ps          -15.6 ps
bias_start     at least 1    1         1            1                1
bias_unit_low  at least 5    6.64 uA   9.80 uA      11.2 uA          6.98 uA
bias_unit_high at most 20    9.54 uA   15.8 uA      17.1 uA          9.07 uA
bias_settle    at most 2.3   1.57 us   1.29 us      1.31 us          1.51 us
v2i_step_low   at least 5    5.29 %    5.99 %       4.51 %           6.04 %
v2i_step_high  at most 10    9.45 %    9.36 %       9.41 %           9.92 %
v2i_offset     at most 1     0.27 uA   0.40 uA      0.16 uA          0.24 uA
v2i_range      at least 15   19.2 uA   35.6 uA      37.6 uA          22.9 uA
============== ============= ========= ============ ================ =================

The ``_temp`` and ``_crossings`` rows give the same values, because the
crossings fix the temperature. Three rows are missed:

- ``detector_zero`` at slow_cold, -21.9 ps against ±20 ps: the divided-clock
  delay at which the integral path's up share crosses 50 % lies just outside
  the window, as on the circuits before (the detector's blocks did not
  change).
- ``v2i_step_low`` at slow_passive_low, 4.51 % against 5 %: one step of the
  v2i's gain law is short where the resistors are low and the transistors
  slow; the law's other steps and its range hold. The v2i did not change.
- ``band_step`` at fast_passive_high, 41.4 % against 40 %, between bands 0
  and 1: with the capacitors high and the transistors fast, the switched
  4.5 fF capacitor weighs most against a stage node that no longer has a
  fixed capacitor, while the DAC's full scale, set by ``vbt`` with the
  resistors high, is 193 uA against 250 uA at the fast corner. At the locked
  corners the largest step is 39.3 % (slow).

The ring's range is met with room at every crossing: the lowest band reaches
0.643 GHz at fast_hot_low and the highest 1.473 GHz at slow_cold (0.733 and
1.210 GHz before the ring's inverters, capacitors and DAC span changed).

Blocks with no row at the crossings (schematic, each bench's own figures):

========== ======================= ========= ============ ================ =================
Bench      Figure                  slow_cold fast_hot_low slow_passive_low fast_passive_high
========== ======================= ========= ============ ================ =================
refbuf     duty_pct                49.88     50.00        50.07            49.94
mixer      kpd_v_per_rad           0.157     0.287        0.291            0.169
amp        gain                    4.99      4.76         4.89             5.05
amp        pole_mhz                14.1      20.8         21.7             13.5
v2i        gm_min_uav              8.00      8.95         10.1             7.16
v2i        gm_max_uav              72.2      83.7         88.3             70.3
v2i        offset_ua               -0.16     0.39         0.11             -0.14
intdump    gain_v_per_vns          0.046     0.073        0.083            0.044
intdump    ripple_reject_db        46.4      50.0         44.7             57.4
comparator t_decide_ns             1.55      1.25         1.67             0.93
comparator sign_ok                 1         1            1                1
dac        fs_ua                   189.6     202.9        214.0            193.0
dac        dnl_lsb_max             0.35      0.32         0.12             0.19
dac        monotonic               1         1            1                1
div2       f_max_ghz               3.5       3.5          3.5              3.5
div456     duty_n5_pct             49.8      49.7         49.7             49.9
outbuf     delay_dcc_ps            157       127          161              106
========== ======================= ========= ============ ================ =================

Every block bench ran to its end at every crossing.

Dividers at sf and fs
---------------------

The dividers' races and dynamic nodes depend on the balance between n and
p devices, which the ss and ff corners keep. ``make corners`` therefore
also runs the div2 and div456 benches and the divider deck at the kit's sf and fs
process corners, at both temperature ends and 1.71 V, with typical
resistors and capacitors. ``signoff sim`` accepts ``sf`` and ``fs`` as a
corner's process.

=========== ======= ====== ======
Crossing    Process Supply Temp
=========== ======= ====== ======
sf_cold     sf      1.71 V -40 °C
sf_hot      sf      1.71 V 125 °C
fs_cold     fs      1.71 V -40 °C
fs_hot      fs      1.71 V 125 °C
=========== ======= ====== ======

The row ``div456_race_margin`` is judged there and at the four crossings
above. The divider deck's rows hold each locked corner's own ring range, so
at these corners its figures are printed and compared by hand.

The figures below are from ``signoff sim`` runs, one bench
and one corner at a time, of the configuration that ``scripts/corners.py
--write-only`` writes (circuits of commit 08ad4fd, every block a
schematic). The whole ``make corners`` was not run, and the other blocks'
figures above are still those of commit c4592d5.

``div456_race_margin`` is met at every crossing, with 59.9 ps at
fast_passive_high the smallest (Dividers, Race margin, for the definition).
The divider deck divides at every ratio over its whole list, 0.35 to
2.6 GHz, at all four sf and fs crossings and at fast_hot_low, with
``fail_points`` 0. It took 4.3 to 6.5 minutes a run.

.. list-table:: Divider race margins at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - ``race_margin_ps`` (div456 bench)
     - ``race_margin_ps`` (div2 bench)
     - div2 ``f_min_ok``
   * - slow_cold
     - 140.8 ps
     - 109.7 ps
     - 1
   * - fast_hot_low
     - 70.9 ps
     - 66.8 ps
     - 1
   * - slow_passive_low
     - 128.5 ps
     - 99.0 ps
     - 1
   * - fast_passive_high
     - 59.9 ps
     - 61.4 ps
     - 1
   * - sf_cold
     - 104.6 ps
     - 93.5 ps
     - 1
   * - sf_hot
     - 90.2 ps
     - 82.4 ps
     - 1
   * - fs_cold
     - 108.7 ps
     - 87.3 ps
     - 1
   * - fs_hot
     - 103.2 ps
     - 80.4 ps
     - 1

Reference buffer and detector zero
----------------------------------

The reference buffer now drives the intdump, the comparator and the logic
from a clock output of its own, so that the mixer's two reference gates
carry equal loads, and the mixer's quad gates carry a small MIM capacitor
each (Reference buffer document). The refbuf and detector benches were rerun
alone at the four crossings with ``signoff sim`` on the configuration that
``python3 -m scripts.corners --write-only`` writes, schematic. The refbuf
figure is the worse edge pair's skew between ``refo`` and ``refo_b`` with
the loads of the analog top. The earlier buffer's skew comes from the same
bench with the integral path's and the logic's loads joined to ``refo``.

================== ============= ========= ============ ================ =================
Figure             Commit        slow_cold fast_hot_low slow_passive_low fast_passive_high
================== ============= ========= ============ ================ =================
refbuf skew_ps     e623dfc       100.5 ps  84.2 ps      102.9 ps         74.4 ps
refbuf skew_ps     4781b61       4.91 ps   3.62 ps      2.16 ps          0.89 ps
detector_zero      e623dfc       -21.9 ps  -9.4 ps      -7.8 ps          -15.6 ps
detector_zero      b62d622       +28.1 ps  +18.8 ps     +28.1 ps         +25.0 ps
detector_zero      4781b61       -4.7 ps   +1.6 ps      +1.6 ps          +6.3 ps
================== ============= ========= ============ ================ =================

``detector_zero`` is met at every crossing on commit 4781b61. The other
benches of ``make corners`` were not rerun.

Failures
--------

The three missed rows above stand in ``signoff/pending`` under
``corner_crossings`` until the detector's zero, the v2i's law and the ring's
first band step are trimmed for the crossings; none is judged at the locked
corners, where all three are met.

The mixer's phase gain spans 0.157 to 0.291 V/rad over the crossings, a
factor of 1.85, because both its tail current (from ``vbn``) and its load
resistors move with the passive corner. The gain trim's range must cover it.
