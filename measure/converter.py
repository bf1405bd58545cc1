"""Figures of a converter transient: python3 -m measure.converter RUN_FOLDER [TABLE]."""

import os
import sys
from pathlib import Path

from .adc import measure
from .data import MeasureError


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = folder / (argv[2] if len(argv) > 2 else "converter.txt")
    try:
        figures = measure(table)
    except MeasureError as error:
        print(f"measure.converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
