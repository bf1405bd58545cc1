"""The converter bench: one transient of the whole converter and the figures of its record."""

import sys

from . import adc, spice
from .data import MeasureError


def main():
    try:
        folder, header, netlist = spice.environment()
        process, run = spice.start(folder, "converter", spice.converter_deck(header, netlist), shared=True)
        spice.finish(process, run)
        figures = adc.measure(run / "converter.txt")
    except MeasureError as error:
        print(f"measure.converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
