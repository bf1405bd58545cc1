"""SNDR of the converter bench against input frequency and rate at tt: python3 -m measure.frequency [FOLDER [FS:CYCLES ...]]."""

import csv
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .adc import RECORD

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pigeon_gray.toml"
POINTS = [(400e6, 13), (400e6, 21), (400e6, 37), (400e6, 61), (600e6, 13), (600e6, 61)]
PARALLEL = 6
FIGURES = ("sndr_db", "code_error_lsb")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def label(rate, cycles):
    return f"fs{rate / 1e6:g}_cycles{cycles}"


def command(rate, cycles, out):
    return ["signoff", "sim", CONFIG, "converter", "--corner", "tt",
            "--at", f"fs={rate:g}", "--at", f"cycles={cycles}", "--out", str(out)]


def run_all(folder, points):
    """Run every point, at most PARALLEL at a time, each into its own folder."""
    waiting = list(points)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < PARALLEL:
                rate, cycles = waiting.pop(0)
                out = folder / label(rate, cycles)
                # an earlier run's log must not stand in for a run that fails to start
                shutil.rmtree(out, ignore_errors=True)
                log = open(folder / f"{label(rate, cycles)}.log", "w")
                process = subprocess.Popen(command(rate, cycles, out), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
                running.append((process, log))
            time.sleep(5)
            for entry in [entry for entry in running if entry[0].poll() is not None]:
                running.remove(entry)
                entry[1].close()
    finally:
        for process, _log in running:
            process.kill()


def figures(out):
    """The run folder of one point and the figures that its converter measurement printed.

    signoff exits with an error whenever a point misses the 400 MS/s rows of the bench, so
    a point is judged by the figures in its bench's command.log instead.
    """
    runs = sorted((out / "spec/converter").glob("*/converter/run.sp"))
    if len(runs) != 1:
        raise ValueError(f"{out} holds {len(runs)} converter runs, 1 expected")
    run = runs[0].parent
    log = run.parent / "command.log"
    if not log.is_file():
        raise ValueError(f"{run.parent} has no command.log, so its transient or measurement did not finish")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{run} printed no {', '.join(missing)}")
    return run, found


def parse_points(arguments):
    points = []
    for argument in arguments:
        rate, _, cycles = argument.partition(":")
        points.append((float(rate), int(cycles)))
    return points


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else ROOT / "build/frequency").resolve()
    try:
        points = parse_points(argv[2:]) or POINTS
    except ValueError:
        print("measure.frequency: a point is written FS:CYCLES, for example 600e6:61", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)

    run_all(folder, points)
    rows, failed = [], []
    for rate, cycles in points:
        try:
            run, found = figures(folder / label(rate, cycles))
        except (OSError, ValueError) as error:
            print(f"measure.frequency: {error}", file=sys.stderr)
            failed.append(label(rate, cycles))
            continue
        fin = cycles / RECORD * rate
        rows.append([f"{rate / 1e6:g}", cycles, f"{fin / 1e6:.4f}", f"{found['sndr_db']:g}",
                     f"{found['code_error_lsb']:g}", str(run.relative_to(ROOT) if run.is_relative_to(ROOT) else run)])
    if failed:
        print(f"measure.frequency: no figures from {', '.join(failed)}; see their logs in {folder}", file=sys.stderr)
        return 1

    table = folder.with_name(folder.name + ".csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fs_msps", "cycles", "fin_mhz", "sndr_db", "code_error_lsb", "run_folder"])
        writer.writerows(rows)
    for row in rows:
        print(f"{row[0]} MS/s, fin = {row[1]}/{RECORD} fs = {row[2]} MHz: sndr_db = {row[3]}, code_error_lsb = {row[4]}")
    print(f"written to {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
