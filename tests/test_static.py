import numpy as np
import pytest

from measure import encoder, signals, static, thresholds
from measure.data import MeasureError, joined_sweeps
from tables import write_table

LSB = 0.0125
VD = np.arange(-0.46, 0.46 + 1e-9, 0.002)


def folds(shift=None):
    """Comparator inputs of a perfect converter; shift maps a bit to an offset in LSB."""
    shift = shift or {}
    code = (VD + 0.4) / LSB
    signals = [np.sin(np.pi * (code - shift.get(j, 0) - 8 - j) / 16) for j in range(16)]
    signals += [
        np.sin(np.pi * (code - 8) / 16),
        np.sin(np.pi * code / 16),
        np.cos(np.pi * (code - 32) / 32),
        code - 32,
        np.cos(np.pi * (code - 32) / 64),
    ]
    return signals


def test_perfect_converter():
    figures = static.linearity(VD, folds())
    assert figures["dnl_lsb"] < 1e-4
    assert figures["missing_codes"] == 0
    assert abs(figures["midscale_error_lsb"]) < 1e-6


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_one_shifted_crossing_gives_its_dnl(offset):
    # bit 5 crosses at transitions 13 and 29, 45, 61: each moves by the offset
    figures = static.linearity(VD, folds({5: offset}))
    assert figures["dnl_lsb"] == pytest.approx(abs(offset), abs=0.01)
    assert figures["missing_codes"] == 0


def test_worst_of_two_shifts_in_both_orders():
    first = static.linearity(VD, folds({3: 0.2, 11: -0.4}))
    second = static.linearity(VD, folds({3: -0.4, 11: 0.2}))
    assert first["dnl_lsb"] == pytest.approx(0.4, abs=0.01)
    assert second["dnl_lsb"] == pytest.approx(0.4, abs=0.01)


def test_crossing_past_its_neighbour_loses_codes():
    figures = static.linearity(VD, folds({6: 1.5}))
    assert figures["missing_codes"] >= 1
    assert figures["dnl_lsb"] >= 1.0


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_midscale_error_keeps_its_sign(offset):
    # the I comparator (bit 8) makes the 31 to 32 transition
    figures = static.linearity(VD, folds({8: offset}))
    assert figures["midscale_error_lsb"] == pytest.approx(offset, abs=0.01)


def test_coarse_offset_within_correction_range_is_harmless():
    signals = folds()
    code = (VD + 0.4) / LSB
    signals[18] = np.cos(np.pi * (code - 5 - 32) / 32)
    figures = static.linearity(VD, signals)
    assert figures["dnl_lsb"] < 1e-4


def test_missing_comparator_fails():
    with pytest.raises(MeasureError):
        static.linearity(VD, folds()[:20])


def test_short_sweep_fails():
    short = VD[(VD > -0.3) & (VD < 0.3)]
    signals = [s[(VD > -0.3) & (VD < 0.3)] for s in folds()]
    with pytest.raises(MeasureError):
        static.linearity(short, signals)


def write_sweeps(folder, signals, vd=VD, log="Note: Dynamic gmin stepping completed\n", start=0.0):
    """Tables as the bench writes them: each comparator input split into its two output nodes."""
    names = ["v-sweep", "vd", "fold_q", "fold_i"]
    columns = [vd, vd, 0.1 * np.sin(np.pi * vd / 0.2), 0.1 * np.cos(np.pi * vd / 0.2)]
    for bit, signal in enumerate(signals):
        names += [f"v(pre_p{bit})", f"v(pre_n{bit})"]
        columns += [1.0 + 0.5 * signal, 1.0 - 0.5 * signal]
    middle = int(np.argmin(np.abs(vd)))
    for name, rows in (("up", range(middle, len(vd))), ("down", range(middle, -1, -1))):
        table = {key: [start if (index < 2 and row == middle) else column[row] for row in rows]
                 for index, (key, column) in enumerate(zip(names, columns))}
        write_table(folder / f"thresholds_{name}.txt", table)
    (folder / "run.log").write_text(log)


def test_two_sweeps_join_into_one(tmp_path):
    write_sweeps(tmp_path, folds())
    joined = joined_sweeps(tmp_path, "thresholds", ["vd", "v(pre_p8)"])
    assert np.all(np.diff(joined["vd"]) > 0)
    assert joined["vd"][0] == pytest.approx(VD[0]) and joined["vd"][-1] == pytest.approx(VD[-1])


def test_sweeps_from_an_unbalanced_input_fail(tmp_path):
    write_sweeps(tmp_path, folds(), start=0.001)
    with pytest.raises(MeasureError):
        joined_sweeps(tmp_path, "thresholds")


def test_comparator_input_is_positive_minus_negative(tmp_path):
    write_sweeps(tmp_path, folds())
    columns = joined_sweeps(tmp_path, "thresholds")
    inputs = signals.comparator_inputs(columns)
    assert np.allclose(inputs[8], folds()[8], atol=1e-8)


def test_transient_operating_point_fails_the_run(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    write_sweeps(tmp_path, folds(), log=log)
    (tmp_path / "noise.txt").write_text("onoise_total = 1.0e-03\n")
    assert thresholds.main(["x", str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    write_sweeps(tmp_path, folds())
    (tmp_path / "run.log").unlink()
    (tmp_path / "noise.txt").write_text("onoise_total = 1.0e-03\n")
    assert thresholds.main(["x", str(tmp_path)]) == 1


def test_whole_run_prints_figures(tmp_path, capsys):
    write_sweeps(tmp_path, folds())
    (tmp_path / "noise.txt").write_text("onoise_total = 1.0e-03\n")
    assert thresholds.main(["x", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = " in out and "missing_codes = 0" in out and "comparator_noise_estimate_lsb" in out


def test_garbled_table_fails(tmp_path):
    write_sweeps(tmp_path, folds())
    path = tmp_path / "thresholds_up.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "noise.txt").write_text("onoise_total = 1.0e-03\n")
    assert thresholds.main(["x", str(tmp_path)]) == 1


def test_missing_noise_run_fails(tmp_path):
    write_sweeps(tmp_path, folds())
    assert thresholds.main(["x", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    assert thresholds.main(["x", str(tmp_path)]) == 1


def test_encoder_reads_every_code_and_coarse_offsets():
    for code in range(64):
        for coarse in range(max(0, code - 7), min(63, code + 7) + 1):
            assert encoder.correct(encoder.ideal_decisions(code, coarse)) == (code, 0)


def test_encoder_holds_the_ends():
    # fine path past +400 mV with the coarse path still in range
    assert encoder.correct(encoder.ideal_decisions(64 % 64, 63))[0] == 63
    assert encoder.correct(encoder.ideal_decisions(63, 64))[0] == 63
    assert encoder.correct(encoder.ideal_decisions(0, -1))[0] == 0


def test_noise_estimate_divides_by_the_midscale_gain():
    vd = np.linspace(-0.01, 0.01, 201)
    assert static.noise_estimate_lsb(vd, 8.0 * vd, "onoise_total = 1.0e-02\n") == pytest.approx(0.1)
    assert static.noise_estimate_lsb(vd, -4.0 * vd, "onoise_total = 1.0e-02\n") == pytest.approx(0.2)


def test_noise_estimate_without_a_total_fails():
    vd = np.linspace(-0.01, 0.01, 201)
    with pytest.raises(MeasureError):
        static.noise_estimate_lsb(vd, 8.0 * vd, "no noise here\n")
