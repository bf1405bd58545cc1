"""The correction bench: block runs at the corner, then the converter model swept over the coarse-to-fine delay."""

import csv
import math
import sys

from . import adc, model_blocks, spice
from .data import MeasureError

SAMPLES = 1024
CYCLES = 17
SWEEP = (0.0, 0.1, 36)
LIMIT = 2.3
ALLOWED_CHANGE = 0.5


def sweep_figures(records):
    """Corrected and uncorrected SNDR against delay, and the figures of the sweep."""
    rows = []
    for delay in sorted(records):
        entry = records[delay]
        rows.append((delay, adc.sndr_db(entry["corrected"]), adc.sndr_db(entry["uncorrected"]), entry["flagged"]))
    if rows[0][0] != 0.0 or rows[-1][0] < LIMIT:
        raise MeasureError("the sweep must run from zero delay past 2.3 periods")
    zero = rows[0][1]
    within = [row for row in rows if row[0] <= LIMIT + 1e-9]
    at_limit = min(rows, key=lambda row: abs(row[0] - LIMIT))
    falls = [row[0] for row in rows if zero - row[1] > ALLOWED_CHANGE]
    figures = {
        "sndr_zero_delay_db": zero,
        "sndr_change_db": max(abs(row[1] - zero) for row in within),
        "uncorrected_loss_db": zero - at_limit[2],
        "corrected_sndr_2p3_db": at_limit[1],
        "uncorrected_sndr_2p3_db": at_limit[2],
        "flagged_samples_2p3": at_limit[3],
        "bound_periods": 1 / (8 * math.pi * CYCLES / SAMPLES),
    }
    if falls:
        figures["first_fall_periods"] = falls[0]
    return rows, figures


def main():
    try:
        folder, header, netlist = spice.environment()
        built, failures, parameters, parameter_file = model_blocks.prepare(folder, header, netlist)
        records = model_blocks.run_model(
            folder, built, parameter_file, "sweep", SAMPLES, CYCLES, SWEEP, coarse_offset=-parameters.coarse_to_fine
        )
        rows, figures = sweep_figures(records)
    except MeasureError as error:
        print(f"measure.correction: {error}", file=sys.stderr)
        return 1

    with open(folder / "sweep.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["delay_periods", "corrected_sndr_db", "uncorrected_sndr_db"])
        writer.writerows([(f"{delay:.4f}", f"{corrected:.4f}", f"{uncorrected:.4f}") for delay, corrected, uncorrected, _ in rows])

    model_blocks.report(parameters)
    print(f"model_check_failures = {failures}")
    if "first_fall_periods" not in figures:
        print(f"corrected SNDR stays within 0.5 dB of zero delay over the whole sweep, to {rows[-1][0]:.2f} periods")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
