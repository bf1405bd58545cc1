import pytest

from measure import converter, spice
from measure.data import MeasureError


def test_bench_includes_are_written_in():
    text = spice.bench_text(spice.ROOT / "benches/converter.sp")
    assert "benches/converter_shared.sp" not in text
    assert 'sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]' in text
    assert text.count("\nXADC ") == 1


def test_deck_resolves_root_inside_an_include(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    text = spice.deck(spice.ROOT / "benches/fast.sp", header, netlist)
    assert "$ROOT" not in text
    assert f'sim_args=["{spice.ROOT}/build/rtl/correction_cosim.vvp"]' in text
    assert text.splitlines()[1:3] == [f".include {header}", f".include {netlist}"]


def test_disturbed_deck_takes_the_dvdd_steps(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    text = spice.deck(converter.DISTURBED, header, netlist, [(converter.DVDD_SOURCE, converter.dvdd_steps())])
    assert converter.dvdd_steps() in text
    assert converter.DVDD_SOURCE not in text
    assert "VAVDD avdd 0 DC {vdd} SIN(" in text


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include $ROOT/benches/no_such_file.sp\n.end\n")
    with pytest.raises(MeasureError):
        spice.bench_text(bench)


# shared runs
class FakeRun:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def fake_simulator(monkeypatch, codes):
    """ngspice stand-in that writes a record and exits with the next code; returns the runs it made."""
    made = []

    def simulate(run):
        made.append(run)
        (run / "run.log").write_text("Note: fake run\n")
        (run / "converter.txt").write_text(f"record of {run.parent.parent.name}\n")
        return FakeRun(codes[len(made) - 1])

    monkeypatch.setattr(spice, "simulate", simulate)
    return made


def bench_folders(tmp_path, names, title="cells"):
    folders = []
    for name in names:
        folder = tmp_path / "spec" / name / "tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
        (folder / "cells.spice").write_text(f"* The {title} of bench {name}\n.subckt cell A B\nR1 A B 1k\n.ends cell\n")
        folders.append(folder)
    return folders


def converter_text(folder):
    return spice.converter_deck(folder / "header.spice", folder / "cells.spice")


def test_identical_decks_are_simulated_once(tmp_path, monkeypatch):
    made = fake_simulator(monkeypatch, [0])
    first, second = bench_folders(tmp_path, ["converter", "supply"])
    texts = [converter_text(folder) for folder in (first, second)]
    assert texts[0] != texts[1]
    assert spice.digest(texts[0]) == spice.digest(texts[1])
    runs = [spice.start(folder, "run", text, shared=True) for folder, text in zip((first, second), texts)]
    for process, run in runs:
        spice.finish(process, run)
    assert made == [first / "run"]
    assert (second / "run/converter.txt").read_text() == "record of converter\n"
    assert str(first / "run") in (second / "run/run.log").read_text()


def test_failed_run_is_made_again_by_the_next_bench(tmp_path, monkeypatch):
    made = fake_simulator(monkeypatch, [1, 0])
    first, second = bench_folders(tmp_path, ["converter", "supply"])
    runs = [spice.start(folder, "run", converter_text(folder), shared=True) for folder in (first, second)]
    with pytest.raises(MeasureError):
        spice.finish(*runs[0])
    spice.finish(*runs[1])
    assert made == [first / "run", second / "run"]
    assert (second / "run/converter.txt").read_text() == "record of supply\n"


def test_different_cells_are_different_runs(tmp_path, monkeypatch):
    made = fake_simulator(monkeypatch, [0, 0])
    first, second = bench_folders(tmp_path, ["converter", "supply"])
    (second / "cells.spice").write_text("* cells\n.subckt cell A B\nR1 A B 2k\n.ends cell\n")
    for folder in (first, second):
        spice.finish(*spice.start(folder, "run", converter_text(folder), shared=True))
    assert made == [first / "run", second / "run"]


def test_rate_given_with_at_overrides_the_deck(tmp_path):
    (folder,) = bench_folders(tmp_path, ["converter"])
    default = converter_text(folder)
    with open(folder / "header.spice", "a") as header:
        header.write(".param cycles=61.0\n.param fs=600000000.0\n")
    text = converter_text(folder)
    assert text.endswith(".param cycles=61.0\n.param fs=600000000.0\n.end\n")
    assert text.index(".param fs=400e6") < text.index(".param fs=600000000.0")
    assert spice.digest(text) != spice.digest(default)
