"""Crossings and delays of sampled waveforms, and the comparator inputs of a DC sweep."""

import numpy as np

from . import encoder
from .data import MeasureError

LONGEST_FOLD_DELAY = 1.5e-9


def crossing_times(t, v, level=0.0):
    """Times at which v passes through level in either direction, with the slope there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = v[index] / (v[index] - v[index + 1])
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + fraction * (t[index + 1] - t[index]), slope


def crossing_delays(t, vd, signal, thresholds, start):
    """Delay from each threshold crossing of the input to the zero crossing of `signal` that follows it.

    Returns (input crossing times, delays, input slopes in V/s). An input crossing with
    no signal crossing after it in the record is left out; one whose signal crossing
    comes more than 1.5 ns later is an error.
    """
    inputs = []
    for level in thresholds:
        times, slopes = crossing_times(t, vd, level)
        inputs += [(time, abs(slope)) for time, slope in zip(times, slopes) if time >= start]
    inputs.sort()
    outputs, _ = crossing_times(t, signal)
    outputs = outputs[outputs >= start]
    if not inputs or not len(outputs):
        raise MeasureError("the record has no threshold crossing of the input or no crossing of the signal")
    found = []
    for time, slope in inputs:
        later = outputs[outputs > time]
        if not len(later):
            continue
        if later[0] - time > LONGEST_FOLD_DELAY:
            raise MeasureError(f"no crossing within 1.5 ns of the input crossing at {time * 1e9:.3f} ns")
        found.append((time, later[0] - time, slope))
    found = np.array(found, dtype=float).reshape(-1, 3)
    return found[:, 0], found[:, 1], found[:, 2]


def crossings(vd, signal):
    """Input levels at which a comparator's differential input changes sign."""
    vd = np.asarray(vd, dtype=float)
    signal = np.asarray(signal, dtype=float)
    positive = signal > 0
    index = np.nonzero(positive[:-1] != positive[1:])[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return vd[index] + fraction * (vd[index + 1] - vd[index])


def comparator_inputs(columns):
    """Differential preamplifier outputs of the 21 comparators, from the swept node voltages."""
    return [
        np.array(columns[f"v(pre_p{bit})"]) - np.array(columns[f"v(pre_n{bit})"])
        for bit in range(encoder.WIDTH)
    ]

