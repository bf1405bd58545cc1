"""Running ngspice for the command benches, with the corner that signoff hands over."""

import os
import subprocess
from pathlib import Path

from .data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def environment():
    """Run folder, kit header and cell netlist given by signoff."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"no file at {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def defined_subcircuits(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def bench_text(path):
    """A bench file with its includes from benches/ written in, as signoff does for a deck bench.

    They are written in rather than left as includes, because $ROOT inside them must be resolved too.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no bench file at {path}")
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/benches/"):
            included = bench_text(ROOT / fields[1].removeprefix("$ROOT/"))
            lines.append(included if included.endswith("\n") else included + "\n")
        else:
            lines.append(line)
    return "".join(lines)


def deck(template, header, netlist, replacements=(), schematics=()):
    """A deck from a bench template: kit header and the leaf cells first, $ROOT resolved.

    The bench lists every leaf cell, so the netlist holds each one, extracted where it is
    drawn. `schematics` names cells that the bench takes from cells/ instead.
    """
    text = bench_text(template).replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if old not in text:
            raise MeasureError(f"{template} has no line '{old}' to replace")
        text = text.replace(old, new)
    cells = [ROOT / f"cells/{name}.spice" for name in schematics]
    includes = "\n".join(f".include {path}" for path in [header, netlist, *cells])
    title, _, body = text.partition("\n")
    return f"{title}\n{includes}\n{body}"


def start(folder, name, text):
    """Start one ngspice run in its own subfolder; returns (process, subfolder)."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    (run / "run.sp").write_text(text)
    log = open(run / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return process, run


def finish(process, run):
    """Wait for one ngspice run; signoff's time limit on the bench governs how long."""
    code = process.wait()
    log = (run / "run.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if code != 0 or errors:
        raise MeasureError(f"ngspice in {run} failed (exit {code}): {'; '.join(errors[:3])}")
    return log


def check_operating_points(log_text):
    """A run whose operating point fell back to a transient one is not a DC sweep of the circuit as drawn."""
    if "Transient op started" in log_text:
        raise MeasureError("an operating point fell back to a transient one")
