"""The agreement bench: the transistor converter and the model on the same 13/128 fs sine at the corner."""

import csv
import sys

from . import adc, model_blocks, spice
from .data import MeasureError

SAMPLES = 128
CYCLES = 13

# SNDR against input frequency on 1024 points, odd cycle counts from 13/128 fs to just below Nyquist
SWEEP_SAMPLES = 1024
SWEEP_CYCLES = [105, 137, 169, 201, 233, 265, 297, 329, 361, 393, 425, 457, 489, 509]


def main():
    try:
        folder, header, netlist = spice.environment()
        transistors = spice.start(folder, "converter", spice.converter_deck(header, netlist), shared=True)
        built, failures, parameters, parameter_file = model_blocks.prepare(folder, header, netlist)
        records = model_blocks.run_model(folder, built, parameter_file, "agreement", SAMPLES, CYCLES)
        model_sndr = adc.sndr_db(records[0.0]["corrected"])
        frequency = []
        for cycles in SWEEP_CYCLES:
            swept = model_blocks.run_model(folder, built, parameter_file, f"frequency_{cycles}", SWEEP_SAMPLES, cycles)
            frequency.append((cycles / SWEEP_SAMPLES, adc.sndr_db(swept[0.0]["corrected"])))
        spice.finish(*transistors)
        measured = adc.measure(transistors[1] / "converter.txt")
    except MeasureError as error:
        print(f"measure.agreement: {error}", file=sys.stderr)
        return 1
    with open(folder / "frequency.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["fin_over_fs", "sndr_db"])
        writer.writerows([(f"{fin:.6f}", f"{sndr:.4f}") for fin, sndr in frequency])
    model_blocks.report(parameters)
    print(f"model_check_failures = {failures}")
    print(f"model_sndr_db = {model_sndr:.5g}")
    print(f"transistor_sndr_db = {measured['sndr_db']:.5g}")
    print(f"sndr_error_db = {abs(model_sndr - measured['sndr_db']):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
