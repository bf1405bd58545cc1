"""Figures of a converter transient: python3 -m measure.converter RUN_FOLDER [TABLE]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import adc
from .data import MeasureError, read_table

RECORD = 128
CODE_BITS = [f"v(code{bit})" for bit in range(6)]
FOLDS = {
    "q": (("v(xadc.xfe.qp)", "v(xadc.xfe.qn)"), (-0.3, -0.1, 0.1, 0.3)),
    "i": (("v(xadc.xfe.ip)", "v(xadc.xfe.in)"), (-0.4, -0.2, 0.0, 0.2, 0.4)),
}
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


def fold_delays(t, vd, fold, thresholds, start):
    """Delays from the input's threshold crossings to the fold's zero crossings, with the input slopes."""
    _, delays, speeds = crossing_delays(t, vd, fold, thresholds, start)
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} fold crossings follow an input crossing")
    return delays, speeds


def measure(table_path, record=RECORD):
    folds = [node for (nodes, _) in FOLDS.values() for node in nodes]
    columns = read_table(table_path, ["time", "v(clk)", "v(vinp)", "v(vinn)", "v(flag)", *CODE_BITS, *folds])
    t = np.array(columns["time"])
    clock = np.array(columns["v(clk)"])
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("the clock does not swing")

    edges = adc.rising_edges(t, clock, level)
    if len(edges) < record + 8:
        raise MeasureError(f"{len(edges)} clock edges, {record + 8} needed")
    period = float(np.median(np.diff(edges)))

    # read each output just before the next edge
    reads = edges[1:] - 0.1 * period
    codes = adc.sample_bits(t, [np.array(columns[name]) for name in CODE_BITS], reads, level)
    flags = adc.sample_bits(t, [np.array(columns["v(flag)"])], reads, level)
    vd = np.array(columns["v(vinp)"]) - np.array(columns["v(vinn)"])

    # the last `record` outputs, against the edges that sampled them
    window = slice(len(codes) - record - 6, len(codes))
    latency, delay, errors = adc.align(codes[window], edges[window], t, vd)
    aligned = codes[window][latency:][-record:]
    errors = errors[-record:]

    figures = {
        "sndr_db": adc.sndr_db(aligned),
        "code_error_lsb": float(np.max(np.abs(errors))),
        "aperture_delay_ps": delay * 1e12,
        "latency_periods": latency + 1,
        "flagged_samples": int(flags[window][latency:][-record:].sum()),
        "sample_rate_msps": 1e-6 / period,
    }

    delays = []
    for name, ((positive, negative), thresholds) in FOLDS.items():
        fold = np.array(columns[positive]) - np.array(columns[negative])
        found, _ = fold_delays(t, vd, fold, thresholds, edges[window][0])
        delays.append(found)
    delays = np.concatenate(delays)
    figures["fold_delay_ps"] = float(delays.max()) * 1e12
    figures["fold_delay_spread_ps"] = float(delays.max() - delays.min()) * 1e12

    supplies = []
    for name in ("avdd", "dvdd", "refp", "refn"):
        volts, current = f"v({name})", f"i(v{name})"
        if volts in columns and current in columns:
            supplies.append((np.array(columns[volts]), np.array(columns[current])))
    if len(supplies) < 2:
        raise MeasureError("the table lacks the supply voltages and currents")
    start, stop = edges[window][0], edges[window][-1]
    figures["power_mw"] = adc.mean_power(t, supplies, start, stop) * 1e3
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = folder / (argv[2] if len(argv) > 2 else "converter.txt")
    try:
        figures = measure(table)
    except MeasureError as error:
        print(f"measure.converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
