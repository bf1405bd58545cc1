"""Headroom over the input range: largest VCE, base-collector bias and tail margins.

A first ngspice run lists the flattened devices; a second one steps the input
and reads every HBT's junction voltages and every tail's VDS and VDSAT.
"""

import re
import sys

import numpy as np

from . import spice
from .data import MeasureError

TEMPLATE = spice.ROOT / "benches/headroom.sp"
INPUTS_MV = list(range(-450, 451, 50))
VCM = 1.35
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def tails(listing):
    """NMOS instances whose gate is a copy's NBIAS line."""
    found = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if match and "nmos" in match.group(6).lower() and match.group(3).lower().endswith(".nbias"):
            found.append(match.group(1).lower())
    return found


def parse_show(text):
    """Device name to (vbe, vbc) lists, from repeated 'show q : vbe vbc' tables."""
    values = {}
    names = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] in ("vbe", "vbc") and names:
            if len(fields) - 1 != len(names):
                raise MeasureError(f"show table row '{line.strip()}' does not match its header")
            for name, field in zip(names, fields[1:]):
                values.setdefault(name, {"vbe": [], "vbc": []})[fields[0]].append(float(field))
    return values


def parse_prints(text, names):
    """name = value lines of ngspice print."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(@\S+)\s*=\s*(\S+)", line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{len(missing)} tail values were not printed, {missing[0]} first")
    return values


def control(tail_names):
    lines = [".control", "set numdgt=6"]
    for vd in INPUTS_MV:
        lines.append(f"alter vsp dc = {VCM + vd / 2000:.6f}")
        lines.append(f"alter vsn dc = {VCM - vd / 2000:.6f}")
        lines.append("op")
        lines.append("show q : vbe vbc >> hbt.txt")
        for name in tail_names:
            lines.append(f"print @{name}[vds] @{name}[vdss] >> tails.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def main():
    try:
        folder, header, netlist = spice.environment()
        base = spice.deck(TEMPLATE, header, netlist).replace("\n.end\n", "\n")
        first, run = spice.start(folder, "listing", base + "\n.control\nop\nlisting e > flat.txt\n.endc\n.end\n")
        spice.finish(first, run, timeout=600)
        tail_names = tails((run / "flat.txt").read_text(errors="replace"))
        if not tail_names:
            raise MeasureError("no NMOS tail on an NBIAS line was found")

        sweep, run = spice.start(folder, "sweep", base + "\n" + control(tail_names) + "\n")
        spice.finish(sweep, run, timeout=1200)
        hbt = parse_show((run / "hbt.txt").read_text())
        if not hbt:
            raise MeasureError("no HBT table was read")
        wanted = [f"@{name}[{what}]" for name in tail_names for what in ("vds", "vdss")]
        prints = parse_prints((run / "tails.txt").read_text(), wanted)
    except (MeasureError, OSError) as error:
        print(f"measure.headroom: {error}", file=sys.stderr)
        return 1

    points = len(INPUTS_MV)
    for name, junctions in hbt.items():
        if len(junctions["vbe"]) != points or len(junctions["vbc"]) != points:
            print(f"measure.headroom: {name} has {len(junctions['vbe'])} points, {points} expected", file=sys.stderr)
            return 1
    vce = {name: np.array(j["vbe"]) - np.array(j["vbc"]) for name, j in hbt.items()}
    preamp = [name for name in hbt if ".xc" in name]
    folder_devices = [name for name in hbt if ".xc" not in name]
    margins = [np.array(prints[f"@{n}[vds]"]) - np.array(prints[f"@{n}[vdss]"]) for n in tail_names]
    worst = max(vce, key=lambda name: vce[name].max())

    print(f"hbt_count = {len(hbt)}")
    print(f"tail_count = {len(tail_names)}")
    print(f"largest VCE at {worst}")
    print(f"vce_max_v = {vce[worst].max():.4g}")
    print(f"vbc_folder_max_v = {max(max(hbt[n]['vbc']) for n in folder_devices):.4g}")
    if preamp:
        print(f"vbc_preamp_max_v = {max(max(hbt[n]['vbc']) for n in preamp):.4g}")
    print(f"tail_margin_min_v = {min(m.min() for m in margins):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
