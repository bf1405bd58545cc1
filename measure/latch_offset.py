"""Input offset of each latch of the offset deck: python3 -m measure.latch_offset RUN_FOLDER."""

import os
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, read_table

PERIOD = 2.5e-9
CYCLES = 256
SPAN = 80e-3
# each decision is read 0.1 ns before the next rising edge
READ = 0.1e-9


def thresholds(table):
    """Differential input at which each latch turns from 0 to 1, from the count of its zeros."""
    t = np.array(table["time"])
    names = sorted((name for name in table if name.startswith("v(d")), key=lambda name: int(name[3:-1]))
    if not names:
        raise MeasureError("the table holds no decision columns")
    if t[-1] < CYCLES * PERIOD - READ:
        raise MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the last decision")
    edges = np.arange(CYCLES) * PERIOD + PERIOD / 2
    instants = edges + PERIOD - READ
    instants = instants[instants <= t[-1]]
    ramp = -SPAN + 2 * SPAN * instants / (CYCLES * PERIOD)
    dvdd = max(max(table[name]) for name in names)
    result = []
    for name in names:
        bits = np.interp(instants, t, table[name]) > dvdd / 2
        # a latch that never or always says 1 has its threshold outside the ramp
        if bits.all() or not bits.any():
            raise MeasureError(f"{name} does not change over the ramp, so its offset is beyond {SPAN * 1e3:.0f} mV")
        result.append(ramp[0] + (ramp[-1] - ramp[0]) * (np.count_nonzero(~bits) / len(bits)))
    return np.array(result)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        offsets = thresholds(read_table(folder / "latch_offset.txt")) * 1e3
    except MeasureError as error:
        print(f"measure.latch_offset: {error}", file=sys.stderr)
        return 1
    for number, offset in enumerate(offsets):
        print(f"offset_l{number}_mv = {offset:.3f}")
    print(f"offset_mean_mv = {offsets.mean():.3f}")
    print(f"offset_sigma_mv = {offsets.std(ddof=1):.3f}")
    print(f"offset_largest_mv = {np.abs(offsets).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
