import numpy as np


class MeasureError(Exception):
    pass


def samples(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numbers ({exc})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def ascending(values, name, minimum=1):
    array = samples(values, name, minimum)
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name}: times are not in ascending order")
    return array


def waveform(time, value, name="waveform"):
    time = ascending(time, f"{name} time", minimum=2)
    value = samples(value, f"{name} value", minimum=2)
    if time.size != value.size:
        raise MeasureError(f"{name}: {time.size} time points but {value.size} values")
    return time, value
