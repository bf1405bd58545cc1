"""Headroom over the input range: VCE, base-collector bias and tail margins.

A first ngspice run lists the flattened devices; a second one sweeps the input
and saves every HBT's terminal voltages and every tail's and PMOS source's VDS and VDSAT.
"""

import re
import sys

import numpy as np

from . import spice
from .data import MeasureError, joined_sweeps

TEMPLATE = spice.ROOT / "benches/headroom.sp"
# two sweeps out from a balanced input, because the operating point of a large input may not converge
SWEEPS = {"up": "dc vdiff 0 0.45 0.05", "down": "dc vdiff 0 -0.45 -0.05"}
POINTS = 19
# lower end of the VBE range in which the kit states its HBT model valid
VBE_ON = 0.65
LINE = re.compile(r"^\s*\d+\s*:\s*([qn]\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def devices(listing):
    """HBTs as name to (c, b, e), NMOS tails on an NBIAS line and PMOS sources on a PBIAS or
    PQ line, from 'listing e'."""
    hbts, tails, sources = {}, [], []
    for line in listing.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        nodes = [node.lower() for node in match.group(2, 3, 4)]
        if name.startswith("q."):
            hbts[name] = nodes
        elif "nmos" in match.group(6).lower() and nodes[1].endswith(".nbias") and ".xbias." not in name:
            # the bias cell's own devices on NBIAS are mirrors and a start-up sense switch, not tails
            tails.append(name)
        elif "pmos" in match.group(6).lower() and nodes[1].endswith((".pbias", ".pq")) and ".xbias." not in name:
            # a diode on the line is its reference, not a source; an extracted device may name
            # its source terminal as drain, so either may be the gate
            if nodes[1] not in (nodes[0], nodes[2]):
                sources.append(name)
    return hbts, tails, sources


def node(name):
    return "0" if name in ("0", "gnd") else f"v({name})"


def control(hbts, mos):
    nodes = sorted({node(n) for c_b_e in hbts.values() for n in c_b_e} - {"0"})
    params = [f"@{name}[{what}]" for name in mos for what in ("vds", "vdss")]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes + params)]
    for direction, sweep in SWEEPS.items():
        lines.append(sweep)
        # wrdata takes plain vector names, so the device parameters get short names first
        for index, name in enumerate(mos):
            lines.append(f"let mos{index}_vds = @{name}[vds]")
            lines.append(f"let mos{index}_vdss = @{name}[vdss]")
        lines.append(f"wrdata nodes_{direction}.txt " + " ".join(nodes))
        lines.append(f"wrdata mos_{direction}.txt " + " ".join(f"mos{i}_vds mos{i}_vdss" for i in range(len(mos))))
    lines += [".endc", ".end"]
    return "\n".join(lines)


def margins(names, mos, values):
    """VDS less VDSAT of each named MOS over the sweep, as magnitudes, so that a PMOS and an
    extracted device whose drain and source are swapped read like an NMOS."""
    index = {name: i for i, name in enumerate(mos)}
    return [np.abs(values[f"mos{index[n]}_vds"]) - np.abs(values[f"mos{index[n]}_vdss"]) for n in names]


def figures(hbts, tails, sources, voltages, mos_values):
    def volts(name):
        return np.zeros(POINTS) if name in ("0", "gnd") else np.array(voltages[f"v({name})"])

    vce = {name: volts(c) - volts(e) for name, (c, b, e) in hbts.items()}
    vbc = {name: volts(b) - volts(c) for name, (c, b, e) in hbts.items()}
    on = {name: volts(b) - volts(e) >= VBE_ON for name, (c, b, e) in hbts.items()}
    conducting = {name: vce[name][mask] for name, mask in on.items() if mask.any()}
    if not conducting:
        raise MeasureError(f"no HBT reaches VBE {VBE_ON} V anywhere in the sweep")
    lowest = min(conducting, key=lambda name: conducting[name].min())
    preamp = [name for name in hbts if re.search(r"\.xp\d+\.", name)]
    others = [name for name in hbts if name not in preamp]
    mos = tails + sources
    values = {key: np.array(column) for key, column in mos_values.items()}
    tail_margins = margins(tails, mos, values)
    source_margins = margins(sources, mos, values)
    worst = max(vce, key=lambda name: vce[name].max())
    tightest = tails[int(np.argmin([m.min() for m in tail_margins]))]
    tightest_source = sources[int(np.argmin([m.min() for m in source_margins]))]
    result = {
        "hbt_count": len(hbts),
        "tail_count": len(tails),
        "vce_max_v": float(vce[worst].max()),
        "vce_min_on_v": float(conducting[lowest].min()),
        "vbc_folder_max_v": float(max(vbc[name].max() for name in others)),
        "tail_margin_min_v": float(min(m.min() for m in tail_margins)),
        "source_count": len(sources),
        "source_margin_min_v": float(min(m.min() for m in source_margins)),
    }
    if preamp:
        result["vbc_preamp_max_v"] = float(max(vbc[name].max() for name in preamp))
    return result, (worst, lowest, tightest, tightest_source)


def main():
    try:
        folder, header, netlist = spice.environment()
        base = spice.deck(TEMPLATE, header, netlist).replace("\n.end\n", "\n")
        first, run = spice.start(folder, "listing", base + "\n.control\nop\nlisting e > flat.txt\n.endc\n.end\n")
        spice.finish(first, run)
        hbts, tails, sources = devices((run / "flat.txt").read_text(errors="replace"))
        if not hbts or not tails or not sources:
            raise MeasureError(f"found {len(hbts)} HBTs, {len(tails)} tails and {len(sources)} sources in the listing")

        sweep, run = spice.start(folder, "sweep", base + "\n" + control(hbts, tails + sources) + "\n")
        spice.finish(sweep, run)
        voltages = joined_sweeps(run, "nodes")
        mos_values = joined_sweeps(run, "mos")
        for table in (voltages, mos_values):
            if any(len(values) != POINTS for values in table.values()):
                raise MeasureError(f"the sweep has not {POINTS} points")
        result, (worst, lowest, tightest, tightest_source) = figures(hbts, tails, sources, voltages, mos_values)
    except (MeasureError, OSError, KeyError) as error:
        print(f"measure.headroom: {error}", file=sys.stderr)
        return 1
    print(f"largest VCE at {worst}, smallest VCE of a conducting HBT at {lowest}, smallest tail margin at {tightest}, smallest source margin at {tightest_source}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
