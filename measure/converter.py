"""The converter bench: the whole converter clean and with disturbed supplies, side by side."""

import random
import sys

from . import adc, spice
from .data import MeasureError

DISTURBED = spice.ROOT / "benches/supply.sp"
DVDD_SOURCE = "VDVDD dvdd 0 {dvdd}"
PERIOD = 2.5e-9
FIRST = 2 * PERIOD
STOP = 352e-9
SEED = 1


def dvdd_steps(seed=SEED, step=0.1, edge=50e-12):
    """DVDD with 100 mV steps a short time after random clock edges, from a fixed seed."""
    generator = random.Random(seed)
    points = ["0 {dvdd}"]
    level = 0.0
    time = FIRST + 100e-12
    while time < STOP:
        new = -step if generator.random() < 0.5 else 0.0
        if new != level:
            points.append(f"{time:.4e} {{dvdd{level:+.3f}}}")
            points.append(f"{time + edge:.4e} {{dvdd{new:+.3f}}}")
            level = new
        time += PERIOD
    return "VDVDD dvdd 0 PWL(" + " ".join(points) + ")"


def disturbed_deck(header, netlist):
    """The converter deck with AVDD ripple (in the supply deck) and the DVDD steps."""
    return spice.deck(DISTURBED, header, netlist, [(DVDD_SOURCE, dvdd_steps())])


def mismatch_sample(header):
    """A header that draws mismatch loads the kit's mismatch sections."""
    return any(line.startswith(".lib") and line.rstrip().endswith("_mismatch")
               for line in header.read_text().splitlines())


def main():
    try:
        folder, header, netlist = spice.environment()
        runs = [spice.start(folder, "converter", spice.converter_deck(header, netlist), shared=True)]
        # The supply rows judge the corners without mismatch, so a mismatch sample makes
        # the clean transient alone.
        disturbed = not mismatch_sample(header)
        if disturbed:
            runs.append(spice.start(folder, "disturbed", disturbed_deck(header, netlist)))
        figures = []
        for process, run in runs:
            spice.finish(process, run)
            figures.append(adc.measure(run / "converter.txt"))
    except MeasureError as error:
        print(f"measure.converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures[0].items():
        print(f"{name} = {value:.6g}")
    if disturbed:
        clean, noisy = figures
        print(f"sndr_disturbed_db = {noisy['sndr_db']:.4g}")
        print(f"sndr_drop_db = {clean['sndr_db'] - noisy['sndr_db']:.4g}")
    else:
        print("a mismatch sample: no disturbed-supply transient, so no sndr_drop_db")
    return 0


if __name__ == "__main__":
    sys.exit(main())
