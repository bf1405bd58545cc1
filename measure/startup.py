"""Start-up time of the bias after a fast and a slow supply ramp: python3 -m measure.startup RUN_FOLDER."""

import os
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, read_table

RAMP_START = 1e-6
RAMPS = {"fast": 1e-6, "slow": 100e-6}
UNIT_AMPS = 25e-6
TOLERANCE = 0.05


def design_current(temp_c):
    return UNIT_AMPS * (temp_c + 273.15) / 300.15


def settle_time(t, current, final, ramp_end):
    """Time from ramp_end until current stays within 5% of final; None if it never does."""
    t = np.asarray(t)
    current = np.asarray(current)
    outside = np.abs(current - final) > TOLERANCE * abs(final)
    after = t >= ramp_end
    if outside[-1]:
        return None
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    return float(t[late[-1] + 1] - ramp_end)


def measure(table, temp_c):
    names = [f"i(v{side}{copy})" for side in "np" for copy in ("fast", "slow", "ref")]
    columns = read_table(table, ["time", *names])
    t = np.array(columns["time"])
    if t[-1] < RAMP_START + RAMPS["slow"] + 10e-6:
        raise MeasureError("the record ends less than 10 us after the slow ramp")

    figures = {}
    notes = []
    worst = 0.0
    for side in "np":
        reference = abs(columns[f"i(v{side}ref)"][-1])
        target = design_current(temp_c)
        figures[f"{side}_unit_ua"] = reference * 1e6
        figures[f"{side}_unit_ratio"] = reference / target
        # A reference that never started reads a ratio near zero, which the bias_current rows judge.
        if reference < 0.01 * target:
            notes.append(f"the powered copy's {side} unit carries {reference * 1e6:.3g} uA: the reference did not start")
        for copy, length in RAMPS.items():
            current = np.abs(np.array(columns[f"i(v{side}{copy})"]))
            settled = settle_time(t, current, reference, RAMP_START + length)
            # A copy still off at the end of the record has settled no sooner than that end.
            if settled is None:
                settled = t[-1] - (RAMP_START + length)
                notes.append(f"the {copy} ramp's {side} unit ends at {current[-1] * 1e6:.3g} uA, not within 5% of "
                             f"{reference * 1e6:.3g} uA, so its settle time is the record's end, a lower bound")
            figures[f"settle_{copy}_{side}_us"] = settled * 1e6
            worst = max(worst, settled)
    figures["settle_us"] = worst * 1e6
    return figures, notes


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set; run this bench through signoff")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        figures, notes = measure(folder / "startup.txt", temp_c)
    except (MeasureError, ValueError) as error:
        print(f"measure.startup: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
