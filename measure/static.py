"""Static linearity of the converter from the comparator inputs of a DC sweep."""

import numpy as np

from . import encoder
from .adc import FULL_SCALE, LSB
from .data import MeasureError, joined_sweeps
from .signals import comparator_inputs, crossings
from .spice import check_operating_points

COARSE_NAMES = {16: "qf", 17: "if", 18: "g4r", 19: "g5r", 20: "inr"}


def transfer(vd, signals):
    """Piecewise-constant transfer: (edges, codes) with codes[i] held between edges[i] and edges[i + 1]."""
    edges = np.unique(np.concatenate([[vd[0], vd[-1]], *[crossings(vd, s) for s in signals]]))
    codes = []
    last = 0
    for low, high in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (low + high)
        decisions = [int(np.interp(middle, vd, s) > 0) for s in signals]
        last, _flag = encoder.correct(decisions, last)
        codes.append(last)
    return edges, np.array(codes)


def code_widths(vd, signals):
    """DNL of codes 1 to 62, width of every code and the lowest input of each code 1 to 63."""
    edges, codes = transfer(vd, signals)
    widths = np.zeros(64)
    for code, low, high in zip(codes, edges[:-1], edges[1:]):
        widths[code] += high - low

    # transitions of a monotonic staircase; a code that appears twice counts by its total width
    lowest = np.array([edges[:-1][codes >= k][0] if np.any(codes >= k) else np.nan for k in range(1, 64)])
    if np.any(np.isnan(lowest)):
        raise MeasureError("the top codes never appear")
    step = (lowest[-1] - lowest[0]) / 62
    return widths[1:63] / step - 1, widths, lowest


def linearity(vd, signals):
    """DNL, missing codes and midscale error from the comparator inputs against the input."""
    vd = np.asarray(vd, dtype=float)
    if len(signals) != encoder.WIDTH:
        raise MeasureError(f"{len(signals)} comparator signals, {encoder.WIDTH} expected")
    if vd[0] > -FULL_SCALE / 2 - LSB or vd[-1] < FULL_SCALE / 2 + LSB:
        raise MeasureError("the sweep does not cover the full scale")
    if np.any(np.diff(vd) <= 0):
        raise MeasureError("the sweep is not monotonic")

    dnl, widths, lowest = code_widths(vd, signals)
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": int(np.sum(widths == 0)),
        "midscale_error_lsb": float(lowest[31] / LSB),
        "gain_error_lsb": float((lowest[-1] - lowest[0]) / LSB - 62),
        "worst_dnl_code": int(np.argmax(np.abs(dnl)) + 1),
    }


def noise_estimate_lsb(vd, signal, noise_text):
    """Input-referred rms noise of a comparator from its .noise output total and its DC slope at midscale."""
    values = [line.split("=")[1] for line in noise_text.splitlines() if line.strip().startswith("onoise_total")]
    if len(values) != 1:
        raise MeasureError("the noise run printed no single onoise_total")
    output_rms = float(values[0])
    slope = np.gradient(np.asarray(signal, dtype=float), np.asarray(vd, dtype=float))
    gain = abs(float(np.interp(0.0, vd, slope)))
    if not output_rms > 0 or gain == 0:
        raise MeasureError("the noise run or the midscale slope is zero")
    return output_rms / gain / LSB


def measure(folder):
    """The lines that a thresholds run folder prints: coarse crossings, figures and the noise estimate."""
    nodes = [f"v(pre_{side}{bit})" for bit in range(encoder.WIDTH) for side in "pn"]
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no simulator log at {log}")
    check_operating_points(log.read_text(errors="replace"))
    columns = joined_sweeps(folder, "thresholds", ["vd", "fold_q", "fold_i", *nodes])
    vd = np.array(columns["vd"])
    signals = comparator_inputs(columns)
    figures = linearity(vd, signals)
    for name in ("fold_q", "fold_i"):
        inside = np.abs(vd) <= FULL_SCALE / 2
        figures[f"{name}_peak_mv"] = float(np.max(np.abs(np.array(columns[name])[inside]))) * 1e3
    noise_path = folder / "noise.txt"
    if not noise_path.is_file():
        raise MeasureError(f"no noise result at {noise_path}")
    noise = noise_estimate_lsb(vd, signals[8], noise_path.read_text())

    lines = []
    for bit, name in COARSE_NAMES.items():
        where = " ".join(f"{x / LSB:+.2f}" for x in crossings(vd, signals[bit]))
        lines.append(f"crossings of {name} in LSB from midscale: {where}")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"comparator noise, an estimate from .noise (ngspice has no periodic noise analysis): {noise:.3g} LSB rms")
    lines.append(f"comparator_noise_estimate_lsb = {noise:.4g}")
    return lines
