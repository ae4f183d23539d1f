# known ring outputs for the phase-step measurement of the DAC-and-ring deck
# Frequencies in GHz, phase jumps in cycles, glitches as an added frequency (MHz) held for
# a time (ps) from the event. Each case's phase step is given in ps at the settled period.

[clean_up]
before = 1.2
after = 1.2002
expect = 0.0

[clean_down]
before = 1.2
after = 1.1998
expect = 0.0

[jump_ahead]
before = 1.2
after = 1.2002
jump = 0.01
expect = 8.3319

[jump_behind]
before = 1.2
after = 1.1998
jump = -0.01
expect = -8.3347

[glitch_full_scale]
before = 1.2
after = 1.2002
glitch_mhz = 184
glitch_ps = 100
expect = 15.33

[glitch_zero]
before = 1.2
after = 1.2002
glitch_mhz = -184
glitch_ps = 100
expect = -15.33
