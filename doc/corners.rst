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

The run below is ``make corners`` on commit b3187b1, every block as a
schematic. ``make corners`` exits non-zero because of the detector run at
slow_cold.

Rows judged at the crossings (schematic):

============== ============= ========= ============ ================ =================
Row            Limit         slow_cold fast_hot_low slow_passive_low fast_passive_high
============== ============= ========= ============ ================ =================
range_low      at most 0.8   0.427 GHz 0.789 GHz    0.744 GHz        0.498 GHz
range_high     at least 1.2  1.245 GHz 2.090 GHz    1.705 GHz        1.693 GHz
band_overlap   at least 10   74.3 %    64.3 %       62.9 %           68.7 %
duty           47 to 53      51.3 %    50.5 %       50.7 %           51.0 %
detector_zero  -20 to 20     no value  -9.4 ps      -7.8 ps          -15.6 ps
bias_start     at least 1    1         1            1                1
bias_unit_low  at least 5    6.64 uA   9.79 uA      11.2 uA          6.98 uA
bias_unit_high at most 20    9.53 uA   15.8 uA      17.1 uA          9.07 uA
bias_settle    at most 2.3   1.06 us   0.98 us      0.98 us          0.97 us
============== ============= ========= ============ ================ =================

The ``_temp`` rows of the bias give the same values, because the crossings
fix the temperature. Every row is met except ``detector_zero`` at slow_cold,
which has no value. The range rows are met with little to spare at two
crossings: the lowest band reaches 0.789 GHz at fast_hot_low and the highest
1.245 GHz at slow_cold.

Blocks with no row at the crossings (schematic, each bench's own figures):

========== ======================= ========= ============ ================ =================
Bench      Figure                  slow_cold fast_hot_low slow_passive_low fast_passive_high
========== ======================= ========= ============ ================ =================
refbuf     duty_pct                49.88     50.00        50.07            49.94
mixer      kpd_v_per_rad           0.156     0.282        0.289            0.167
amp        gain                    5.02      4.84         4.91             5.08
amp        pole_mhz                12.4      18.6         19.0             11.8
v2i        gm_min_uav              14.7      10.8         18.8             8.86
v2i        gm_max_uav              44.2      37.3         42.4             39.5
v2i        offset_ua               0.12      2.35         2.83             0.13
intdump    gain_v_per_vns          0.046     0.073        0.083            0.044
intdump    ripple_reject_db        46.4      50.0         44.7             57.4
comparator t_decide_ns             1.55      1.25         1.67             0.93
comparator sign_ok                 1         1            1                1
dac        fs_ua                   146.9     152.1        163.5            146.9
dac        dnl_lsb_max             0.39      0.40         0.19             0.23
dac        monotonic               1         1            1                1
div2       f_max_ghz               3.5       3.5          3.5              3.5
div456     duty_n5_pct             49.8      49.7         49.7             49.9
outbuf     delay_dcc_ps            157       127          161              106
========== ======================= ========= ============ ================ =================

Every block bench ran to its end at every crossing, and the divider's ratios
(4, 5 and 6), start-up and lowest-frequency flags read 1 or their ratio at
each.

Failures
--------

The detector bench at slow_cold stops with "cmp missing at 75 ns". The
comparator output was low at that instant and read -0.17 nV, and the bench
takes any negative reading as a missing measure, so this is a fault of the
bench's check and not of the detector. The comparator's own bench at
slow_cold decides with the right sign in 1.55 ns. The ``detector_zero`` row
stays unmeasured at slow_cold until the bench's check is changed to a
sentinel outside the output's range.

The mixer's phase gain spans 0.156 to 0.289 V/rad over the crossings, a
factor of 1.85, because both its tail current (from ``vbn``) and its load
resistors move with the passive corner. The gain trim's range must cover it.
