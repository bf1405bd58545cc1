"""Dynamic figures of the converter from a transient record."""

import numpy as np

from . import signals
from .data import MeasureError, read_table

FULL_SCALE = 0.8
BITS = 6
LSB = FULL_SCALE / 2**BITS
RECORD = 128
CODE_BITS = [f"v(code{bit})" for bit in range(6)]
FOLDS = {
    "q": (("v(xadc.xfe.qp)", "v(xadc.xfe.qn)"), (-0.3, -0.1, 0.1, 0.3)),
    "i": (("v(xadc.xfe.ip)", "v(xadc.xfe.in)"), (-0.4, -0.2, 0.0, 0.2, 0.4)),
}


def ideal_code(vd):
    """Ideal 6-bit code of a differential input in volts."""
    code = np.floor((np.asarray(vd, dtype=float) + FULL_SCALE / 2) / LSB)
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def rising_edges(t, v, level):
    """Times at which v rises through level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_bits(t, bits, times, level):
    """Word made of digital waveforms `bits` (LSB first) read at `times`."""
    words = np.zeros(len(times), dtype=int)
    for weight, wave in enumerate(bits):
        value = np.interp(times, t, wave)
        words |= (value > level).astype(int) << weight
    return words


def sndr_db(samples):
    """SNDR of a coherently sampled sine: signal bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise MeasureError(f"{samples.size} samples are too few for a spectrum")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    if signal_bin == 0 or power[signal_bin] == 0.0:
        raise MeasureError("the record holds no signal")
    rest = power.sum() - power[signal_bin]
    if rest <= 0.0:
        return float("inf")
    return float(10 * np.log10(power[signal_bin] / rest))


def align(codes, edges, t, vd, latencies=range(0, 5), delays=np.arange(-1500e-12, 1500e-12, 5e-12)):
    """Find the latency (whole periods) and aperture delay that best explain the codes.

    codes[n] is the output read in period n; the sample it belongs to was taken
    at edges[n - latency] + delay. Returns (latency, delay, errors) with errors
    the signed code differences over the aligned record.
    """
    codes = np.asarray(codes, dtype=int)
    edges = np.asarray(edges, dtype=float)
    if len(codes) != len(edges):
        raise MeasureError("codes and edges differ in length")
    best = None
    for latency in latencies:
        if latency >= len(codes) - 16:
            break
        output = codes[latency:]
        instants = edges[: len(edges) - latency]
        for delay in delays:
            when = instants + delay
            if when[0] < t[0] or when[-1] > t[-1]:
                continue
            level = np.interp(when, t, vd)
            errors = output - ideal_code(level)
            # quantisation residual against the unquantised input gives a sharp minimum
            position = np.clip((level + FULL_SCALE / 2) / LSB, 0, 2**BITS)
            score = float(np.mean((output + 0.5 - position) ** 2))
            if best is None or score < best[0]:
                best = (score, latency, float(delay), errors)
    if best is None:
        raise MeasureError("no alignment fits inside the record")
    if len(delays) > 1:
        step = float(delays[1] - delays[0])
        fine = np.arange(best[2] - step, best[2] + step, step / 10)
        return align(codes, edges, t, vd, [best[1]], fine) if step > 2e-12 else (best[1], best[2], best[3])
    return best[1], best[2], best[3]


def mean_power(t, volts_and_currents, start, stop):
    """Mean power delivered by sources over [start, stop]; currents as ngspice gives them (into the + node)."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("power window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for volts, current in volts_and_currents:
        total += -np.interp(grid, t, volts) * np.interp(grid, t, current)
    return float(np.trapezoid(total, grid) / (stop - start)) if hasattr(np, "trapezoid") else float(np.trapz(total, grid) / (stop - start))


def fold_delays(t, vd, fold, thresholds, start):
    """Delays from the input's threshold crossings to the fold's zero crossings, with the input slopes."""
    _, delays, speeds = signals.crossing_delays(t, vd, fold, thresholds, start)
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} fold crossings follow an input crossing")
    return delays, speeds


def measure(table_path, record=RECORD):
    """Figures of a converter transient table."""
    folds = [node for (nodes, _) in FOLDS.values() for node in nodes]
    columns = read_table(table_path, ["time", "v(clk)", "v(vinp)", "v(vinn)", "v(flag)", *CODE_BITS, *folds])
    t = np.array(columns["time"])
    clock = np.array(columns["v(clk)"])
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("the clock does not swing")

    edges = rising_edges(t, clock, level)
    if len(edges) < record + 8:
        raise MeasureError(f"{len(edges)} clock edges, {record + 8} needed")
    period = float(np.median(np.diff(edges)))

    # read each output just before the next edge
    reads = edges[1:] - 0.1 * period
    codes = sample_bits(t, [np.array(columns[name]) for name in CODE_BITS], reads, level)
    flags = sample_bits(t, [np.array(columns["v(flag)"])], reads, level)
    vd = np.array(columns["v(vinp)"]) - np.array(columns["v(vinn)"])

    # the last `record` outputs, against the edges that sampled them
    window = slice(len(codes) - record - 6, len(codes))
    latency, delay, errors = align(codes[window], edges[window], t, vd)
    aligned = codes[window][latency:][-record:]
    errors = errors[-record:]

    figures = {
        "sndr_db": sndr_db(aligned),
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
    figures["power_mw"] = mean_power(t, supplies, start, stop) * 1e3
    return figures
