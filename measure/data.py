"""Reading of ngspice tables."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A record that can't be measured."""


def read_table(path, required=()):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)

    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return columns


def joined_sweeps(folder, stem, required=()):
    """Two DC sweeps out from a balanced input, STEM_down.txt and STEM_up.txt, as one rising sweep.

    The balanced point that both sweeps share is kept once.
    """
    up = read_table(Path(folder) / f"{stem}_up.txt", required)
    down = read_table(Path(folder) / f"{stem}_down.txt", required)
    return join_sweeps(up, down, stem)


def join_sweeps(up, down, stem):
    """The tables of a down and an up sweep that start at the same balanced input, as one rising sweep."""
    if set(up) != set(down):
        raise MeasureError(f"the two {stem} sweeps hold different columns")
    scale = next(iter(up))
    if up[scale][0] != 0.0 or down[scale][0] != 0.0:
        raise MeasureError(f"the {stem} sweeps do not start at a balanced input")
    return {name: down[name][:0:-1] + up[name] for name in up}
