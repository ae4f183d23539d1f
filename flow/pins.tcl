# The coarse lines and their complements leave side by side, so that global
# placement pulls their flip-flops and port buffers into one cluster under one
# branch of the clock tree. A re-centring switches all twelve at once, and any
# spread among them is a transient coarse code far from both ends of the step.
set_io_pin_constraint -group -order -pin_names {dac_coarse[0] dac_coarse[1] dac_coarse[2] dac_coarse[3] \
    dac_coarse[4] dac_coarse[5] dac_coarse_b[0] dac_coarse_b[1] dac_coarse_b[2] dac_coarse_b[3] \
    dac_coarse_b[4] dac_coarse_b[5]}
