"""A fit made by hand from the architecture's design figures, for the model's tests.

Usage: python3 -m tests.hand_fit OUTPUT.json
"""

import json
import math
import sys

import numpy as np

FREF = 50e6
KPD = 0.2
AMP_GAIN = 5.0
KF_1G2 = 2.27e12
LSB = 74e-9
COARSE_CODES = 64
TRACK_CELLS = 64
MID_GHZ = [1.52, 1.41, 1.30, 1.21, 1.13, 1.06, 1.00, 0.95, 0.90, 0.85, 0.81, 0.78, 0.75, 0.72,
           0.69, 0.66]


def dac_table(lsb, cell_errors, coarse_errors, zero=0.1e-9):
    """A DAC section from each tracking cell's error and each coarse step's error (in LSB).

    A coarse step is 32 cells of the mean size plus its error; lsb_a is the mean cell.
    """
    cells = lsb * (1 + np.asarray(cell_errors, dtype=float))
    track = np.concatenate([[0.0], np.cumsum(cells)])
    mean = track[-1] / len(cells)
    steps = mean * (32 + np.asarray(coarse_errors, dtype=float))
    coarse = np.concatenate([[0.0], np.cumsum(steps)])
    return {"zero_a": zero, "lsb_a": mean, "coarse_a": coarse.tolist(), "track_a": track.tolist()}


def hand_fit():
    period = 1 / FREF
    delay = np.linspace(-2e-9, 2e-9, 17)
    v0 = KPD * 2 * math.pi / 4
    mean = v0 * 4 * delay / period - 0.3 * v0 * (4 * delay / period) ** 3

    # code 16 holds the Gm of a 2.2 MHz crossover at N = 24
    gm16 = 2.2e6 * 24 / (KPD * AMP_GAIN * KF_1G2)
    gm = gm16 * 1.07 ** (np.arange(32) - 16)
    offset = 0.3e-6 + 0.04e-6 * (np.arange(32) - 16)

    codes = [0, 1024, 2047]
    kf = [KF_1G2 * ghz / 1.2 for ghz in MID_GHZ]
    f_hz = []
    for ghz, gain in zip(MID_GHZ, kf):
        slope = gain * LSB
        f_hz.append([ghz * 1e9 + slope * (code - 1024) * (1 - 0.05 * (code - 1024) / 1024)
                     for code in codes])

    dac = dac_table(LSB, [0.02 * math.sin(cell) for cell in range(TRACK_CELLS)],
                    [0.3 * math.cos(code) for code in range(1, COARSE_CODES)])
    offsets = [0.8e-3, -1.4e-3, 0.3e-3, 2.1e-3, -0.6e-3, 1.1e-3, -1.9e-3, 0.2e-3]

    # trim step of 1.18 N counts over 256 cycles at the wanted gain
    wanted = 1.18 * 24 * 4 / (256 * period)
    trim_v = wanted / 2 / (AMP_GAIN * gm16 * KF_1G2)

    # -92 dBc/Hz at 1 MHz, flicker corner at 100 kHz
    offsets_hz = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    ring = [(-72 - 30 * math.log10(f / 1e5)) if f < 1e5 else (-72 - 20 * math.log10(f / 1e5))
            for f in offsets_hz]
    freq = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    flicker = [1 + 1e5 / f for f in freq]
    return {
        "generated_by": "tests/hand_fit.py by hand from the architecture's design figures",
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "res": "", "cap": ""},
        "view": "schematic",
        "fref_hz": FREF,
        "mixer": {"delay_s": delay.tolist(), "mean_v": mean.tolist(), "mute_v": 2e-3,
                  "trim_v": trim_v},
        "amp": {"gain": AMP_GAIN, "poles_hz": [15e6, 25e6]},
        "v2i": {"gm_a_per_v": gm.tolist(), "offset_a": offset.tolist(), "limit_a": 15e-6},
        "ring": {"dac_code": codes, "f_hz": f_hz, "kf_hz_per_a": kf, "supply_hz_per_v": 0.1e9,
                 "pole_hz": 60e6},
        "dac": dac,
        "comparator": {"offset_v": offsets, "seeds": list(range(1, 9))},
        "intdump": {"gain": 1.0},
        "noise": {
            "ring_dbc_per_hz": {"offset_hz": offsets_hz, "value": ring},
            "detector_v2_per_hz": {"freq_hz": freq, "value": [1e-14 * k for k in flicker]},
            "v2i_a2_per_hz": {"freq_hz": freq, "value": [2e-24 * k for k in flicker]},
            "dac_a2_per_hz": {"freq_hz": freq, "value": [5e-24 * k for k in flicker]},
            "control_a2_per_hz": {"freq_hz": freq, "value": [2e-22 * k for k in flicker]},
            "reference_dbc_per_hz": -150.0,
        },
    }


if __name__ == "__main__":
    with open(sys.argv[1], "w") as handle:
        json.dump(hand_fit(), handle, indent=1)
