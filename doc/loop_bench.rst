Loop bench
==========

The loop bench (``python3 -m benches.loop``, bench ``loop`` in
``signoff/mixlock.toml``) closes the whole transistor loop at one corner with
the logic in Verilator co-simulation. It is a command bench: signoff runs it
once per corner with the corner's models and cells, and it writes and runs its
own ngspice decks in the run folder.

Presets
-------

The presets come from block benches of the same corner, counted the way the
calibration counts them. A frequency count runs the oscillator, both
divide-by-2 stages, the divide-by-4/5/6 as a load, the corrector with its
500 fF spine input and the proportional path from a muted mixer. It reads the
ring frequency from 12 periods of the VCO/4 clock.

1. Band: binary search at DAC code 512 for the highest band still at or
   above 1.2 GHz, then the neighbouring band, keeping the one whose count is
   nearest the target.
2. DAC: counts at codes 256 and 768 and linear interpolation.
3. Gain: Kpd and the trim step as a phase come from the mixer with the real
   refbuf, amplifier and intdump loads, at a divided-clock phase of 0.3 rad
   either side of quadrature and with trim_p set. Counts with trim_p and trim_m
   at gain codes 8 and 24 give the trim step against the code, and the code
   is chosen for a step of 2 x trim x N x 2.2 MHz, which is a 2.2 MHz
   crossover.
4. A last count at the chosen gain code and one correction of the DAC code
   by the residual over the measured slope.

Run
---

The logic is loaded with the presets through the register port after reset
and enters the track state on the twelfth reference edge, which closes the
loop. A short run first finds the divided edge at that closing edge. The
reference is then shifted so that the closing edge lies 1 ns late of
quadrature, that is the divided clock leads by 1 ns. The loop then runs for
2 us of settling, a 20-cycle lock window, a 1 ns reference phase step and 30
cycles of step response. Time steps are at most 16 ps, 50 a cycle at 1.2 GHz.

Figures
-------

============================ ==================================================
Figure                       Definition
============================ ==================================================
lock_error_ps                largest deviation of the divided edge from its
                             mean over the lock window
quadrature_offset_ps         mean divided-edge offset from quadrature over the
                             lock window, positive when late
settle_ns                    from the closing edge until the phase error stays
                             within 50 ps of its lock-window mean
spur_50_dbc, spur_100_dbc    sidebands of the spine clock's edges over the
                             lock window
up_share_pct                 share of comparator decisions equal to 1 at the
                             falling reference edges of the lock window
dac_pp_lsb, dac_net_lsb      DAC code range and net change over the window
v2i_mean_ua                  mean v2i output current into the ring control node
step_peak_ps, step_last_ps   phase error after the step, from the lock-window
                             mean, at its largest and at the last cycle
i_BLOCK_ua, power_mw         each block's mean supply current and the total
                             power over the lock window
wall_s                       the bench's own wall time
============================ ==================================================

The step response is written to ``step_response.csv`` in the run folder for
the comparison with the model, which is not built yet.
