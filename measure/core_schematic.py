"""The thresholds bench with the core's schematic in place of its extracted netlist.

It carries the own rows on the mismatch spread, with 48 seeds at fast_hot. It first stood
in for the mismatch rows while signoff's extraction joined the eight npn13G2 instances
of each quad device into one device with one area draw.
"""

import sys

from . import spice, static
from .data import MeasureError

TEMPLATE = spice.ROOT / "benches/thresholds.sp"


def main():
    try:
        folder, header, netlist = spice.environment()
        if "core" in spice.defined_subcircuits(netlist):
            raise MeasureError("the bench's netlist already holds the core; list every leaf cell but the core")
        process, run = spice.start(folder, "thresholds", spice.deck(TEMPLATE, header, netlist, schematics=["core"]))
        spice.finish(process, run)
        lines = static.measure(run)
    except (MeasureError, ValueError) as error:
        print(f"measure.core_schematic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
