"""Dynamic figures of the converter from a transient record."""

import numpy as np

from .data import MeasureError

FULL_SCALE = 0.8
BITS = 6
LSB = FULL_SCALE / 2**BITS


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
