import numpy as np

from .base import MeasureError, samples


def preset_error_mhz(preset, codes, lsb_hz):
    """Preset DAC code minus the mean of the settled codes, in MHz of ring frequency.

    Positive when the preset was above the code the loop settles at.
    """
    preset = samples([preset], "preset code")[0]
    codes = samples(codes, "settled codes")
    lsb = samples([lsb_hz], "DAC LSB")[0]
    if not lsb > 0:
        raise MeasureError(f"DAC LSB must be positive, not {lsb} Hz")
    return float((preset - codes.mean()) * lsb / 1e6)


def step_error_pct(model, transistor, step):
    """Largest model-minus-transistor difference of the step response, as % of the step.

    Both responses are the divided-edge errors (s) of the same cycles after the
    step, each taken from its own offset before the step.
    """
    model = samples(model, "model step response")
    transistor = samples(transistor, "transistor step response")
    if model.size != transistor.size:
        raise MeasureError(f"model gives {model.size} cycles, the transistor run {transistor.size}")
    if not step > 0:
        raise MeasureError(f"step must be positive, not {step}")
    return float(100 * np.max(np.abs(model - transistor)) / step)
