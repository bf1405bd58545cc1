"""Figures of a converter transient: python3 -m measure.converter RUN_FOLDER [TABLE]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import adc
from .data import MeasureError, read_table

RECORD = 128
CODE_BITS = [f"v(code{bit})" for bit in range(6)]


def measure(table_path, record=RECORD):
    columns = read_table(table_path, ["time", "v(clk)", "v(vinp)", "v(vinn)", "v(flag)", *CODE_BITS])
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
