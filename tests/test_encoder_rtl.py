import shutil
import subprocess
from pathlib import Path

import pytest

from measure import encoder

ROOT = Path(__file__).resolve().parent.parent


def word(decisions):
    return sum(bit << index for index, bit in enumerate(decisions))


def vectors():
    """Every fine position against every coarse position from 8 codes below to 8 above the range."""
    cases = []
    for fine in range(64):
        for coarse in range(-8, 72):
            cases.append(encoder.ideal_decisions(fine, coarse))
    # single bubbles in the fine thermometer
    for fine in range(64):
        for bit in range(encoder.FINE):
            bubbled = encoder.ideal_decisions(fine)
            bubbled[bit] ^= 1
            cases.append(bubbled)
    return cases


def run_rtl(folder, cases):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    (folder / "vectors.hex").write_text("".join(f"{word(case):06x}\n" for case in cases))
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "tb.vvp", str(ROOT / "rtl/correction.sv"), str(ROOT / "tests/cases/tb_encoder_vectors.sv")],
        cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp", f"+count={len(cases)}"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = (folder / "codes.txt").read_text().split()
    pairs = [(int(code), int(flag)) for code, flag in zip(lines[::2], lines[1::2])]
    assert len(pairs) == len(cases), f"{len(pairs)} outputs for {len(cases)} vectors"
    return pairs


def test_python_encoder_matches_the_rtl(tmp_path):
    cases = vectors()
    rtl = run_rtl(tmp_path, cases)
    last = 0
    differences = []
    for number, (case, from_rtl) in enumerate(zip(cases, rtl)):
        last, flag = encoder.correct(case, last)
        if (last, flag) != from_rtl:
            differences.append((number, (last, flag), from_rtl))
    assert not differences, f"{len(differences)} differences, first {differences[:3]}"


def test_comparison_sees_a_changed_code(tmp_path):
    # the same run with one decision word corrupted on the Python side must differ
    cases = vectors()[:200]
    rtl = run_rtl(tmp_path, cases)
    changed = [list(case) for case in cases]
    changed[100][encoder.G5R] ^= 1
    changed[100][encoder.IF] ^= 1
    last = 0
    results = []
    for case in changed:
        last, flag = encoder.correct(case, last)
        results.append((last, flag))
    assert results != rtl
