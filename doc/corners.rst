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
and the detector bench, each run once at each crossing. A row keeps its
limits but loses its ``corners`` and ``samples`` keys, and a swept parameter
other than temperature or supply is run at its last value only, so the
corrector runs at 1.2 GHz with an input duty of 58 %. Rows are judged by
``signoff sim``. Benches with no row pass when ngspice ends without an error
and every measure is found.

Results
-------

The run below is ``make corners`` on commit 0c53a49, every block as a
schematic (the circuits of the last release's sign-off run). ``make corners``
exits non-zero because two rows are missed at one crossing each.

Rows judged at the crossings (schematic):

============== ============= ========= ============ ================ =================
Row            Limit         slow_cold fast_hot_low slow_passive_low fast_passive_high
============== ============= ========= ============ ================ =================
range_low      at most 0.8   0.399 GHz 0.733 GHz    0.699 GHz        0.462 GHz
range_high     at least 1.2  1.210 GHz 2.043 GHz    1.669 GHz        1.645 GHz
band_overlap   at least 10   72.4 %    67.1 %       70.7 %           65.8 %
band_step      at most 40    33.8 %    34.6 %       32.1 %           38.3 %
duty           47 to 53      51.3 %    50.5 %       50.7 %           51.0 %
detector_zero  -20 to 20     -21.9 ps  -9.4 ps      -7.8 ps          -15.6 ps
bias_start     at least 1    1         1            1                1
bias_unit_low  at least 5    6.64 uA   9.79 uA      11.2 uA          6.98 uA
bias_unit_high at most 20    9.53 uA   15.8 uA      17.1 uA          9.07 uA
bias_settle    at most 2.3   1.54 us   1.23 us      1.24 us          1.47 us
v2i_step_low   at least 5    5.29 %    5.99 %       4.51 %           6.04 %
v2i_step_high  at most 10    9.45 %    9.36 %       9.41 %           9.92 %
v2i_offset     at most 1     0.32 uA   0.36 uA      0.06 uA          0.27 uA
v2i_range      at least 15   19.2 uA   35.7 uA      37.7 uA          22.9 uA
============== ============= ========= ============ ================ =================

The ``_temp`` and ``_crossings`` rows give the same values, because the
crossings fix the temperature. Two rows are missed:

- ``detector_zero`` at slow_cold, -21.9 ps against ±20 ps: the divided-clock
  delay at which the integral path's up share crosses 50 % lies just outside
  the window. The detector bench now has a value there (the check of the
  earlier run read a negative comparator output as missing).
- ``v2i_step_low`` at slow_passive_low, 4.51 % against 5 %: one step of the
  v2i's gain law is short where the resistors are low and the transistors
  slow; the law's other steps and its range hold.

The range rows are met with little to spare at two crossings: the lowest band
reaches 0.733 GHz at fast_hot_low and the highest 1.210 GHz at slow_cold.

Blocks with no row at the crossings (schematic, each bench's own figures):

========== ======================= ========= ============ ================ =================
Bench      Figure                  slow_cold fast_hot_low slow_passive_low fast_passive_high
========== ======================= ========= ============ ================ =================
refbuf     duty_pct                49.88     50.00        50.07            49.94
mixer      kpd_v_per_rad           0.157     0.287        0.291            0.169
amp        gain                    4.99      4.76         4.89             5.05
amp        pole_mhz                14.1      20.8         21.7             13.5
v2i        gm_min_uav              8.00      8.96         10.1             7.16
v2i        gm_max_uav              72.2      83.7         88.3             70.4
v2i        offset_ua               -0.18     0.36         0.05             -0.16
intdump    gain_v_per_vns          0.046     0.073        0.083            0.044
intdump    ripple_reject_db        46.4      50.0         44.7             57.4
comparator t_decide_ns             1.55      1.25         1.67             0.93
comparator sign_ok                 1         1            1                1
dac        fs_ua                   146.9     152.0        163.5            146.9
dac        dnl_lsb_max             0.39      0.40         0.19             0.23
dac        monotonic               1         1            1                1
div2       f_max_ghz               3.5       3.5          3.5              3.5
div456     duty_n5_pct             49.8      49.7         49.7             49.9
outbuf     delay_dcc_ps            157       127          161              106
========== ======================= ========= ============ ================ =================

Every block bench ran to its end at every crossing.

Failures
--------

The two missed rows above stand in ``signoff/pending`` under
``corner_crossings`` until the detector's zero and the v2i's law are trimmed
for the crossings; neither is judged at the locked corners, where both are
met.

The mixer's phase gain spans 0.157 to 0.291 V/rad over the crossings, a
factor of 1.85, because both its tail current (from ``vbn``) and its load
resistors move with the passive corner. The gain trim's range must cover it.
