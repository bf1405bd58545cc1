from measure import converter


def test_dvdd_steps_are_100_mv_after_clock_edges_and_repeat():
    line = converter.dvdd_steps()
    assert line == converter.dvdd_steps()
    points = line[line.index("(") + 1 : -1].split()
    levels = {points[i + 1] for i in range(0, len(points), 2)}
    assert levels == {"{dvdd}", "{dvdd+0.000}", "{dvdd-0.100}"}
    times = [float(points[i]) for i in range(2, len(points), 2)]
    assert times == sorted(times)
    # every step starts 100 ps after a clock edge
    phases = [((time - converter.FIRST) % converter.PERIOD) for time in times[::2]]
    assert all(abs(phase - 100e-12) < 1e-15 for phase in phases)


def test_converter_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert converter.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_mismatch_sample_is_read_from_the_header(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=2\n")
    assert not converter.mismatch_sample(nominal)
    assert converter.mismatch_sample(sample)
