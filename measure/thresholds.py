"""Static linearity from a DC sweep of the comparator inputs: python3 -m measure.thresholds RUN_FOLDER."""

import os
import sys
from pathlib import Path

from . import static
from .data import MeasureError


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = static.measure(folder)
    except (MeasureError, ValueError) as error:
        print(f"measure.thresholds: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
