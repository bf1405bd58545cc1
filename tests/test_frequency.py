import pytest

from measure import frequency


def run_folder(out, where="tt_cycles_61.0_fs_600000000.0", log="sndr_db = 2.99372\ncode_error_lsb = 52\n"):
    case = out / "spec/converter" / where
    run = case / "converter"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    if log is not None:
        (case / "command.log").write_text(log)
    return run


def test_points_and_their_runs():
    assert frequency.parse_points(["600e6:61", "400e6:13"]) == [(600e6, 61), (400e6, 13)]
    assert frequency.label(600e6, 61) == "fs600_cycles61"
    arguments = frequency.command(600e6, 61, "out")
    assert arguments[:4] == ["signoff", "sim", "signoff/pigeon_gray.toml", "converter"]
    assert "--corner tt --at fs=6e+08 --at cycles=61 --out out" in " ".join(arguments)


def test_badly_written_point_fails():
    with pytest.raises(ValueError):
        frequency.parse_points(["600e6"])


def test_figures_come_from_the_command_log(tmp_path):
    run = run_folder(tmp_path)
    found_run, found = frequency.figures(tmp_path)
    assert found_run == run
    assert found == {"sndr_db": pytest.approx(2.99372), "code_error_lsb": 52}


@pytest.mark.parametrize("log", [None, "measure.converter: no table at converter.txt\n", "sndr_db = 30.1\n"])
def test_run_without_its_figures_fails(tmp_path, log):
    run_folder(tmp_path, log=log)
    with pytest.raises(ValueError):
        frequency.figures(tmp_path)


def test_folder_with_two_runs_fails(tmp_path):
    run_folder(tmp_path)
    run_folder(tmp_path, where="tt_cycles_13.0_fs_400000000.0")
    with pytest.raises(ValueError):
        frequency.figures(tmp_path)


def test_missing_point_fails_the_sweep(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(frequency, "run_all", lambda folder, points: None)
    run_folder(tmp_path / "sweep" / "fs600_cycles61")
    assert frequency.main(["frequency", str(tmp_path / "sweep"), "600e6:61", "400e6:13"]) == 1
    assert "fs400_cycles13" in capsys.readouterr().err
    assert not (tmp_path / "sweep.csv").exists()


def test_sweep_writes_one_row_a_point(tmp_path, monkeypatch):
    monkeypatch.setattr(frequency, "run_all", lambda folder, points: None)
    run_folder(tmp_path / "sweep" / "fs600_cycles61")
    run_folder(tmp_path / "sweep" / "fs400_cycles13", "tt_cycles_13.0_fs_400000000.0", "sndr_db = 34.05\ncode_error_lsb = 1\n")
    assert frequency.main(["frequency", str(tmp_path / "sweep"), "600e6:61", "400e6:13"]) == 0
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "fs_msps,cycles,fin_mhz,sndr_db,code_error_lsb,run_folder"
    assert lines[1].startswith("600,61,285.9375,2.99372,52,")
    assert lines[2].startswith("400,13,40.6250,34.05,1,")
