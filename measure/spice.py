"""Running ngspice for the command benches, with the corner that signoff hands over."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "benches/converter.sp"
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


def converter_deck(header, netlist):
    """The converter deck as the supply and agreement benches build it, with --at values of fs and cycles.

    Without --at the text is exactly theirs, so one shared run serves all three benches.
    """
    text = deck(CONVERTER, header, netlist)
    overrides = [line for line in header.read_text().splitlines()
                 if re.match(r"\.param (fs|cycles)=", line, re.IGNORECASE)]
    if not overrides:
        return text
    body, end, rest = text.rpartition("\n.end")
    if not end or rest.strip():
        raise MeasureError(f"{CONVERTER} does not end with .end")
    return body + "\n" + "\n".join(overrides) + "\n.end\n"


def start(folder, name, text, shared=False):
    """Start one ngspice run in its own subfolder; returns (process, subfolder).

    A shared run is made once for each distinct deck in one signoff run. The first bench
    to start it simulates it, and any other bench with the same deck waits for that run
    and copies its record, or simulates the deck itself if that run failed.
    """
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    (run / "run.sp").write_text(text)
    if not shared:
        return simulate(run), run
    return SharedRun(run, store(folder) / digest(text)), run


def simulate(run):
    log = open(run / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)


def finish(process, run):
    """Wait for one ngspice run; signoff's time limit on the bench governs how long."""
    code = process.wait()
    log = (run / "run.log").read_text(errors="replace")
    errors = failures(log)
    if code != 0 or errors:
        raise MeasureError(f"ngspice in {run} failed (exit {code}): {'; '.join(errors[:3])}")
    return log


def failures(log):
    return [line for line in log.splitlines() if line.lower().startswith("error") or "simulation(s) aborted" in line]


# shared runs
# The store sits beside the benches' folders of this signoff run, which signoff empties
# at the start of every run, so a record never outlives the design that made it.
def store(folder):
    return Path(folder).resolve().parent.parent / "shared_runs"


def digest(text):
    """Key of a deck: its lines and the contents of the files that it includes or names.

    Comment lines and the title do not count, because the cell netlists that signoff
    writes for each bench differ only in their title comment.
    """
    key = hashlib.sha256()

    def add(lines):
        for line in lines:
            fields = line.split()
            if not fields or line.lstrip().startswith("*"):
                continue
            if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).is_file():
                add(Path(fields[1]).read_text(errors="replace").splitlines())
                continue
            key.update(line.encode() + b"\n")
            for path in re.findall(r'"(/[^"]+)"', line):
                if Path(path).is_file():
                    key.update(Path(path).read_bytes())

    add(text.splitlines()[1:])
    return key.hexdigest()


class SharedRun:
    """A run that either simulates its deck or takes the record of an identical run.

    The bench that simulates holds a lock on the deck's key until its run ends, and
    publishes the run only if ngspice succeeded. A bench that finds the key locked waits
    for it, then copies the published record or, if there is none, simulates the deck itself.
    """

    def __init__(self, run, entry):
        self.run = run
        self.entry = entry
        self.code = None
        entry.parent.mkdir(parents=True, exist_ok=True)
        self.lock = open(entry.with_suffix(".lock"), "w")
        try:
            fcntl.flock(self.lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.watcher = None
            return
        self.watcher = threading.Thread(target=self.produce, daemon=True)
        self.watcher.start()

    def produce(self):
        try:
            if self.take():
                self.code = 0
                return
            self.code = simulate(self.run).wait()
            if self.code == 0 and not failures((self.run / "run.log").read_text(errors="replace")):
                self.entry.mkdir(exist_ok=True)
                (self.entry / "source").write_text(f"{self.run.resolve()}\n")
        finally:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()

    def take(self):
        """Copy a published record into this run's folder; False if there is none."""
        source = self.entry / "source"
        if not source.is_file():
            return False
        origin = Path(source.read_text().strip())
        for path in origin.iterdir():
            if path.is_file() and path.name not in ("run.sp", ".spiceinit", "run.log"):
                shutil.copy2(path, self.run / path.name)
        log = (origin / "run.log").read_text(errors="replace")
        (self.run / "run.log").write_text(f"record of the identical deck run in {origin}\n{log}")
        return True

    def wait(self):
        if self.watcher is None:
            fcntl.flock(self.lock, fcntl.LOCK_EX)
            self.produce()
        else:
            self.watcher.join()
        return self.code


def check_operating_points(log_text):
    """A run whose operating point fell back to a transient one is not a DC sweep of the circuit as drawn."""
    if "Transient op started" in log_text:
        raise MeasureError("an operating point fell back to a transient one")
