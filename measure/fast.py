"""The converter bench at 600 MS/s and fin = 61/128 fs."""

import sys

from . import adc, spice
from .data import MeasureError

TEMPLATE = spice.ROOT / "benches/converter.sp"
CHANGES = [
    (".param fs=400e6 period={1/fs} fin={13/128*fs}", ".param fs=600e6 period={1/fs} fin={61/128*fs}"),
    ("tran 10p 352n 0 50p", "tran 10p 236n 0 33p"),
]


def main():
    try:
        folder, header, netlist = spice.environment()
        process, run = spice.start(folder, "fast", spice.deck(TEMPLATE, header, netlist, CHANGES))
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
