import pytest

from measure import spice, supply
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
    text = spice.deck(supply.DISTURBED, header, netlist, [(supply.DVDD_SOURCE, supply.dvdd_steps())])
    assert supply.dvdd_steps() in text
    assert supply.DVDD_SOURCE not in text
    assert "VAVDD avdd 0 DC {vdd} SIN(" in text


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include $ROOT/benches/no_such_file.sp\n.end\n")
    with pytest.raises(MeasureError):
        spice.bench_text(bench)
