Measurement package
===================

The whole-loop testbench reads ngspice output and computes its figures with the Python package ``measure`` (Python 3.11 and numpy). Every time passed in is in seconds, and every figure is returned in the unit its name carries. Missing, short or garbled input raises ``MeasureError`` with a message naming the cause. No function returns zero or NaN in place of a result.

.. list-table:: Public functions
   :header-rows: 1

   * - Function
     - Result
   * - ``read_wrdata(path, names=None, single_scale=False)``
     - dict of arrays, ``"time"`` plus one per vector
   * - ``crossings(time, value, threshold, edge="rise", hysteresis=0.0)``
     - crossing times (s)
   * - ``phase_errors(ref_edges, div_edges, period, start=0.0, stop=inf)``
     - reference edge times and errors e (s)
   * - ``lock_error_ps(ref_edges, div_edges, period, stop, cycles)``
     - largest deviation of e from its mean (ps)
   * - ``quadrature_offset_ps(ref_edges, div_edges, period, stop, cycles)``
     - mean of e (ps)
   * - ``settle_ns(ref_edges, div_edges, period, stop, cycles, band, start=0.0)``
     - settling time from ``start`` (ns)
   * - ``settled_lock_window_ns(ref_edges, div_edges, period, closing, window_start, cycles, band)``
     - settling time from ``closing`` (ns), checked to end before the lock window
   * - ``preset_error_mhz(preset, codes, lsb_hz)``
     - preset DAC code against the settled codes (MHz)
   * - ``step_error_pct(model, transistor, step)``
     - largest model-minus-transistor step response difference (% of the step)
   * - ``spur_dbc(edges, offset, start, stop, tolerance=0.01)``
     - reference spur at ``offset`` Hz (dBc)
   * - ``duty_percent(rising, falling, start=-inf, stop=inf)``
     - duty cycle (%)
   * - ``worst_duty(duties)``
     - name and duty cycle furthest from 50 %
   * - ``average_power_mw(time, current, vdd, start, stop)``
     - average power (mW)
   * - ``block_power_mw(time, currents, vdd, start, stop)``
     - dict of block power (mW) and the total (mW)
   * - ``run_deck(deck, folder, timeout)``
     - dict of figures from the log

Waveforms
---------

``read_wrdata`` reads the ASCII files written by ngspice's ``wrdata``. By default each vector has its own time column, so the columns are time and value pairs. With ``set wr_singlescale`` the deck writes one time column followed by the values, and ``single_scale=True`` must be given. A header row written by ``set wr_vecnames`` supplies the names, and ``names`` overrides them. Without a header, ``names`` is required. Time steps may be non-uniform but must be ascending, and every time column must equal the first.

Edges
-----

``crossings`` returns the times at which a waveform crosses ``threshold`` in one direction, interpolated linearly between samples. With a hysteresis h, a rising crossing counts only once the signal has been below threshold - h and then reaches threshold + h. It is timed at the last threshold crossing before that point. Ringing or a glitch that stays inside the band is therefore never counted as an extra edge. Falling crossings are defined in the same way with the levels exchanged.

Lock
----

Each reference rising edge whose whole period lies in the window is paired with the first divided rising edge at or after it, which must arrive within one reference period T. The phase error is

   e_k = t_div - t_ref - T/4

because the loop locks in quadrature. A divided edge later than quadrature gives a positive error. The figures use the last N reference cycles ending at ``stop`` and fail when fewer than N are available.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lock_error_ps``
     - largest \|e_k - mean(e)\| over the last N cycles
   * - ``quadrature_offset_ps``
     - mean(e) over the last N cycles
   * - ``settle_ns``
     - time of the first reference edge after which \|e_k - e_final\| stays within ``band`` up to ``stop``, where e_final is mean(e) over the last N cycles

``settle_ns`` fails when the error is still outside the band at the last cycle.

``settled_lock_window_ns`` takes the lock window as the ``cycles`` reference periods from the reference edge ``window_start`` and measures ``settle_ns`` from the closing edge up to the window's end. It fails when the error leaves the band after the window has started, because the lock figures would then describe a loop that is still settling.

Codes and model agreement
-------------------------

``preset_error_mhz`` is the preset DAC code minus the mean of the codes the loop holds over the lock window, times the measured DAC LSB, in MHz of ring frequency. It is positive when the preset lies above the settled code. The LSB must be positive and every code a finite number.

``step_error_pct`` compares two step responses over the same cycles after the phase step, each given as divided-edge errors from its own offset before the step. The result is 100 max\|model_k - transistor_k\| / step. The two must have the same number of cycles.

Reference spur
--------------

The spur is read from the rising edges of the output clock in ``[start, stop)``, which must span a whole number of offset periods (within ``tolerance`` periods) and at least two. The edge times are fitted by least squares to a uniform period plus one sinusoid at the offset frequency fm. The line and the sinusoid are fitted together because a line fitted alone over a short window takes up part of the tone and reads the spur low. Each edge is weighted by a Hann window over ``[start, stop)``, so that an error left from the loop's correction, decaying through the start of the window, stays out of the tone: a 170 ps error decaying over 40 ns under a -60 dBc tone reads -60.3 dBc with the weights and -43.8 dBc without them (``tests/test_measure.py``). The amplitude a of the sinusoid (s) is converted to the phase modulation index beta = 2 pi a / T_vco, where T_vco is the fitted period, and

   spur_dbc = 20 log10(beta / 2)

is the level of each sideband relative to the carrier. A tone at 100 MHz adds nothing to the reading at 50 MHz over a window of whole 50 MHz periods. The result never goes below -200 dBc (``SPUR_FLOOR_DBC``), which is what an ideal clock reads.

Duty cycle
----------

``duty_percent`` takes the whole periods between the first and last rising edge in the window. Every period must contain exactly one falling edge. The result is the summed high time divided by the summed period, in percent. ``worst_duty`` takes a mapping of names (a corner or an input duty cycle) to duty cycles and returns the entry furthest from 50 %. Ties go to the name that sorts first, so the order of the inputs does not matter.

Power
-----

``average_power_mw`` integrates a supply current over ``[start, stop]`` with the trapezoid rule on the simulator's own time steps, interpolating at both ends, and multiplies the mean current by ``vdd``. The current must be the one drawn from the supply. For a source written ``vdd vdd 0 {vdd}``, ngspice's ``i(vdd)`` is negative, so ``-i(vdd)`` is passed. A negative average is reported as an error to catch a reversed sign. ``block_power_mw`` applies the same to a mapping of block names to currents and also returns the total.

Running ngspice
---------------

``run_deck`` runs ``ngspice -b deck`` in the given folder and writes the log beside the deck as ``<deck>.log``. The caller sets the time-out in seconds. The run fails on a time-out, a non-zero exit code, or a log line that contains ``Error``, ``error:``, ``simulation(s) aborted`` or a failed measure. Note that ngspice exits with 0 after a failed ``meas``, so the log check is what catches it. The figures are the lines of the form ``name = number``, and a later line replaces an earlier one of the same name. A line with a name and an equals sign but no number fails.
