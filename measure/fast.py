"""The converter bench at 600 MS/s and fin = 61/128 fs."""

import sys

from . import adc, spice
from .data import MeasureError

TEMPLATE = spice.ROOT / "benches/fast.sp"


def main():
    try:
        folder, header, netlist = spice.environment()
        process, run = spice.start(folder, "fast", spice.deck(TEMPLATE, header, netlist))
        spice.finish(process, run)
        figures = adc.measure(run / "converter.txt")
    except MeasureError as error:
        print(f"measure.fast: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
