"""Dynamic against DC thresholds of the fine comparators: python3 -m measure.kickback [config]."""

import os
import subprocess
import sys
import tomllib
import time
from pathlib import Path

import numpy as np

from . import spice
from .adc import LSB, rising_edges
from .data import MeasureError, join_sweeps, read_table
from .signals import crossings

DC_TEMPLATE = spice.ROOT / "benches/kickback_dc.sp"
RAMP_TEMPLATE = spice.ROOT / "benches/kickback.sp"
SOURCE_LINE = "VDIFF vd 0 PWL(0 0 1n 0)"
TRAN_LINE = "tran 10p 20n 0 50p"
DONE = "kickback_done"

# comparator and the transition it is measured on, in LSB from midscale
TARGETS = {0: -8, 1: -7, 7: -1, 8: 0, 9: 1, 15: 7}
FINE_COMPARATORS = 16

# clock of benches/kickback.sp
PERIOD = 2.5e-9
FIRST_EDGE = 2 * PERIOD + 15e-12

# The input is read at the rising CLK edge plus the aperture delay fitted at tt (run S1 in
# the list of runs), where the decision sees it through the folders and the ring.
APERTURE = -590e-12
# decisions are read just before the next edge
READ_DELAY = 2.0e-9
SETTLE = 3
JUMP = 100e-12

# half window and step, in LSB
COARSE = (0.75, 0.05)
FINE = (0.1, 0.01)
# periods a run may hold, so that a pass splits into several short runs
RUN_PERIODS = 72
PARALLEL = 3


def dc_thresholds(up, down, targets=TARGETS):
    """DC threshold of each target comparator in volts, from the two sweeps out from midscale."""
    joined = {name: np.array(values) for name, values in join_sweeps(up, down, "DC").items()}
    vd = joined["v(vd)"]
    if np.any(np.diff(vd) <= 0):
        raise MeasureError("the DC sweep is not monotonic")
    result = {}
    for comparator, nominal in targets.items():
        try:
            signal = joined[f"v(xadc.pre_p{comparator})"] - joined[f"v(xadc.pre_n{comparator})"]
        except KeyError:
            raise MeasureError(f"the DC sweep lacks the preamplifier outputs of comparator {comparator}") from None
        found = crossings(vd, signal)
        near = found[np.abs(found - nominal * LSB) < 0.5 * LSB]
        if len(near) != 1:
            raise MeasureError(f"comparator {comparator} crosses {len(near)} times within 0.5 LSB of {nominal:+d} LSB at DC")
        result[comparator] = float(near[0])
    return result


def merged(windows):
    """Overlapping (low, high) windows joined, lowest first."""
    result = []
    for low, high in sorted(windows):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def segments(centres, half, step):
    """Ramp segments (start, stop, samples) over the windows around each (comparator, direction) centre.

    A falling segment starts high. A window longer than a run is split into parts that
    share their end samples.
    """
    result = []
    for direction in ("up", "down"):
        windows = [(centre - half * LSB, centre + half * LSB) for (_comparator, way), centre in centres.items() if way == direction]
        for low, high in merged(windows):
            count = int(np.ceil((high - low) / (step * LSB) - 1e-9)) + 1
            parts = int(np.ceil(count / (RUN_PERIODS - SETTLE)))
            bounds = np.linspace(0, count - 1, parts + 1).round().astype(int)
            for first, last in zip(bounds[:-1], bounds[1:]):
                if direction == "up":
                    result.append((low + first * step * LSB, low + last * step * LSB, last - first + 1))
                else:
                    result.append((low + (count - 1 - first) * step * LSB, low + (count - 1 - last) * step * LSB, last - first + 1))
    return result


def pack(parts):
    """Segments gathered into runs of at most RUN_PERIODS periods, longest first."""
    runs = []
    for part in sorted(parts, key=lambda part: -part[2]):
        need = SETTLE + part[2]
        for run in runs:
            if sum(SETTLE + other[2] for other in run) + need <= RUN_PERIODS:
                run.append(part)
                break
        else:
            runs.append([part])
    return runs


def schedule(run):
    """PWL points of a run, its stop time and its samples as (edge, planned input, rising)."""
    points = [(0.0, run[0][0])]
    samples = []
    edge = 0
    for number, (start, stop, count) in enumerate(run):
        if number:
            jump = FIRST_EDGE + (edge - 1) * PERIOD + APERTURE + PERIOD / 2
            points += [(jump, points[-1][1]), (jump + JUMP, start)]
        edge += SETTLE
        first = FIRST_EDGE + edge * PERIOD + APERTURE
        points += [(first, start), (first + (count - 1) * PERIOD, stop)]
        for index, level in enumerate(np.linspace(start, stop, count)):
            samples.append((edge + index, float(level), stop > start))
        edge += count
    return points, FIRST_EDGE + edge * PERIOD, samples


def source_line(points):
    pairs = "\n".join(f"+ {moment:.6e} {level:.9e}" for moment, level in points)
    return f"VDIFF vd 0 PWL(\n{pairs} )"


def tran_line(stop_time):
    return f"tran 10p {stop_time * 1e9:.4f}n 0 50p"


def decisions(table, samples, dvdd):
    """Input at each planned sample and the 16 fine decisions, from a run's table."""
    t = np.asarray(table["time"], dtype=float)
    edges = rising_edges(t, table["v(clk)"], dvdd / 2)
    needed = max(edge for edge, _level, _rising in samples) + 1
    if len(edges) < needed:
        raise MeasureError(f"the run has {len(edges)} rising clock edges, {needed} planned")
    if np.any(np.abs(np.diff(edges[:needed]) - PERIOD) > 2e-12):
        raise MeasureError("the clock edges are not one period apart")
    if t[-1] < edges[needed - 1] + READ_DELAY:
        raise MeasureError("the run ended before its last decision")

    index = np.array([edge for edge, _level, _rising in samples])
    planned = np.array([level for _edge, level, _rising in samples])
    inputs = np.interp(edges[index] + APERTURE, t, table["v(vd)"])
    if np.any(np.abs(inputs - planned) > 0.001 * LSB):
        raise MeasureError("the input at the samples is not the planned ramp")

    bits = np.zeros((FINE_COMPARATORS, len(samples)), dtype=int)
    for comparator in range(FINE_COMPARATORS):
        level = np.interp(edges[index] + READ_DELAY, t, table[f"v(d{comparator})"])
        if np.any((level > 0.2 * dvdd) & (level < 0.8 * dvdd)):
            raise MeasureError(f"D{comparator} is between the logic levels when read")
        bits[comparator] = level > dvdd / 2
    rising = np.array([rising for _edge, _level, rising in samples])
    return inputs, bits, rising


def transition(inputs, bits):
    """Input where a decision changes on a monotonic ramp: (threshold, band) in volts.

    With more than one change, the threshold is the middle of the outermost ones and the
    band their distance.
    """
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if len(changes) == 0:
        raise MeasureError("the decision does not change over the window")
    middles = 0.5 * (inputs[changes] + inputs[changes + 1])
    return 0.5 * (middles.min() + middles.max()), float(middles.max() - middles.min())


def thresholds(centres, half, inputs, bits, rising):
    """Threshold and band of each (comparator, direction) over the samples in its window.

    Parts of a split window share their end samples, so a repeated input is harmless.
    """
    result = {}
    for (comparator, direction), centre in centres.items():
        inside = (np.abs(inputs - centre) <= half * LSB * (1 + 1e-6)) & (rising == (direction == "up"))
        order = np.argsort(inputs[inside], kind="stable")
        try:
            result[comparator, direction] = transition(inputs[inside][order], bits[comparator][inside][order])
        except MeasureError as error:
            raise MeasureError(f"D{comparator} {direction}: {error}") from None
    return result


def worst(shifts):
    """The (comparator, direction) with the largest shift in magnitude, and that shift."""
    if not shifts:
        raise MeasureError("no shift was measured")
    key = max(shifts, key=lambda key: abs(shifts[key]))
    return key, shifts[key]


def fine_centres(coarse):
    """One centre for both directions of a comparator, so that both ramps share their samples
    and a hysteresis reads as whole steps."""
    result = {}
    for comparator in {comparator for comparator, _direction in coarse}:
        centre = 0.5 * (coarse[comparator, "up"][0] + coarse[comparator, "down"][0])
        result.update({(comparator, "up"): centre, (comparator, "down"): centre})
    return result


def simulate(folder, name, decks):
    """Run decks at most PARALLEL at a time; returns their run folders in order."""
    waiting = list(enumerate(decks))
    running, done = [], {}
    try:
        while waiting or running:
            while waiting and len(running) < PARALLEL:
                number, text = waiting.pop(0)
                process, run = spice.start(folder, f"{name}{number}", text)
                running.append((number, process, run))
            time.sleep(1)
            for entry in [entry for entry in running if entry[1].poll() is not None]:
                running.remove(entry)
                number, process, run = entry
                log = spice.finish(process, run)
                if DONE not in log:
                    raise MeasureError(f"ngspice in {run} did not reach the end of its control block")
                done[number] = run
    finally:
        for _number, process, _run in running:
            process.kill()
    return [done[number] for number in range(len(decks))]


def ramp_pass(folder, name, header, netlist, centres, window, dvdd):
    half, step = window
    runs = pack(segments(centres, half, step))
    decks, plans = [], []
    for run in runs:
        points, stop_time, samples = schedule(run)
        replacements = [(SOURCE_LINE, source_line(points)), (TRAN_LINE, tran_line(stop_time))]
        decks.append(spice.deck(RAMP_TEMPLATE, header, netlist, replacements))
        plans.append(samples)
    inputs, bits, rising = [], [], []
    for samples, where in zip(plans, simulate(folder, name, decks)):
        table = read_table(where / "ramp.txt", ["time", "v(clk)", "v(vd)"] + [f"v(d{k})" for k in range(FINE_COMPARATORS)])
        run_inputs, run_bits, run_rising = decisions(table, samples, dvdd)
        inputs.append(run_inputs)
        bits.append(run_bits)
        rising.append(run_rising)
    return thresholds(centres, half, np.concatenate(inputs), np.concatenate(bits, axis=1), np.concatenate(rising))


def report(dc, dynamic):
    lines = [f"{'comparator':>10} {'direction':>9} {'DC LSB':>8} {'dynamic LSB':>11} {'shift LSB':>9} {'band LSB':>8}"]
    shifts = {}
    for (comparator, direction), (level, band) in sorted(dynamic.items()):
        shifts[comparator, direction] = (level - dc[comparator]) / LSB
        lines.append(f"{'D' + str(comparator):>10} {direction:>9} {dc[comparator] / LSB:>+8.3f} "
                     f"{level / LSB:>+11.3f} {shifts[comparator, direction]:>+9.3f} {band / LSB:>8.3f}")
    return "\n".join(lines), shifts


def config():
    """A sign-off configuration with the kickback benches added to the project's own."""
    with open(spice.ROOT / "signoff/pigeon_gray.toml", "rb") as handle:
        leaves = tomllib.load(handle)["library"]["cells"]
    cells = ", ".join(f'"{cell}"' for cell in leaves)
    return "\n".join([
        'include = "signoff/pigeon_gray.toml"',
        "",
        "[[bench]]",
        'name = "kickback"',
        'command = "/usr/bin/python3 -m measure.kickback"',
        f"cell = [{cells}]",
        "minutes = 120",
        "",
        "[[bench]]",
        'name = "kickback_latch"',
        'deck = "benches/kickback_latch.sp"',
        "minutes = 10",
        "",
    ])


def main(argv):
    if argv[1:] == ["config"]:
        print(config(), end="")
        return 0
    try:
        folder, header, netlist = spice.environment()
        dvdd = float(os.environ["SIGNOFF_DVDD"])

        # DC thresholds, clock held low
        (where,) = simulate(folder, "dc", [spice.deck(DC_TEMPLATE, header, netlist)])
        names = ["v(vd)"] + [f"v(xadc.pre_{side}{k})" for k in range(FINE_COMPARATORS) for side in "pn"]
        dc = dc_thresholds(read_table(where / "dc_up.txt", names), read_table(where / "dc_down.txt", names))

        # coarse ramps around the DC thresholds, then fine ones around what they found
        centres = {(comparator, direction): level for comparator, level in dc.items() for direction in ("up", "down")}
        coarse = ramp_pass(folder, "coarse", header, netlist, centres, COARSE, dvdd)
        fine = ramp_pass(folder, "fine", header, netlist, fine_centres(coarse), FINE, dvdd)
    except (MeasureError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"measure.kickback: {error}", file=sys.stderr)
        return 1

    table, shifts = report(dc, fine)
    (folder / "kickback.txt").write_text(table + "\n")
    print(table)
    for (comparator, direction), shift in sorted(shifts.items()):
        print(f"shift_d{comparator}_{direction}_lsb = {shift:.4f}")
    for comparator in sorted(dc):
        hysteresis = (fine[comparator, "up"][0] - fine[comparator, "down"][0]) / LSB
        print(f"hysteresis_d{comparator}_lsb = {hysteresis:.4f}")
    (comparator, direction), shift = worst(shifts)
    print(f"largest shift on D{comparator} {direction}")
    print(f"shift_max_lsb = {abs(shift):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
