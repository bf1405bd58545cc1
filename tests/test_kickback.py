import numpy as np
import pytest

from measure import kickback
from measure.adc import LSB
from measure.data import MeasureError

DVDD = 1.2


def record(run, thresholds, step=5e-12):
    """A run's table: ideal clock, the planned PWL input, and decisions with known thresholds.

    thresholds maps a comparator to (threshold for rising input, threshold for falling input)
    in volts; a negative comparator number decides the inverse, as the even ones on -I do.
    """
    points, stop_time, _samples = kickback.schedule(run)
    t = np.arange(0, stop_time + step / 2, step)
    edges = kickback.FIRST_EDGE + kickback.PERIOD * np.arange(int(stop_time / kickback.PERIOD) + 1)
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - 15e-12, 0.0), (edge + 15e-12, DVDD), (edge + 1.235e-9, DVDD), (edge + 1.265e-9, 0.0)]
    clock = np.interp(t, *zip(*corners))
    vd = np.interp(t, *zip(*points))
    table = {"time": t, "v(clk)": clock, "v(vd)": vd}

    sampled = np.interp(edges + kickback.APERTURE, t, vd)
    rising = np.concatenate([[True], np.diff(sampled) >= 0])
    for comparator in range(kickback.FINE_COMPARATORS):
        up, down = thresholds.get(comparator, thresholds.get(-comparator, (1.0, 1.0)))
        decision = sampled > np.where(rising, up, down)
        if -comparator in thresholds and comparator:
            decision = ~decision
        # each decision shows 0.3 ns after its edge and is held until the next one
        held = np.searchsorted(edges + 0.3e-9, t) - 1
        table[f"v(d{comparator})"] = np.where(held >= 0, DVDD * decision[np.clip(held, 0, None)], 0.0)
    return {name: list(values) for name, values in table.items()}


def measure(centres, window, thresholds):
    half, step = window
    inputs, bits, rising = [], [], []
    for run in kickback.pack(kickback.segments(centres, half, step)):
        _points, _stop, samples = kickback.schedule(run)
        run_inputs, run_bits, run_rising = kickback.decisions(record(run, thresholds), samples, DVDD)
        inputs.append(run_inputs)
        bits.append(run_bits)
        rising.append(run_rising)
    return kickback.thresholds(centres, half, np.concatenate(inputs), np.concatenate(bits, axis=1), np.concatenate(rising))


def test_known_threshold_both_directions():
    # D8 sits 0.37 LSB above its centre on a rising input and 0.21 LSB below it on a falling one
    centre = 0.4 * LSB
    thresholds = {8: (centre + 0.37 * LSB, centre - 0.21 * LSB)}
    found = measure({(8, "up"): centre, (8, "down"): centre}, kickback.COARSE, thresholds)
    assert (found[8, "up"][0] - centre) / LSB == pytest.approx(0.37, abs=0.026)
    assert (found[8, "down"][0] - centre) / LSB == pytest.approx(-0.21, abs=0.026)
    assert found[8, "up"][1] == 0.0


def test_fine_window_resolution_and_inverted_decision():
    centre = -7 * LSB
    thresholds = {-1: (centre - 0.043 * LSB, centre - 0.043 * LSB)}
    found = measure({(1, "up"): centre, (1, "down"): centre}, kickback.FINE, thresholds)
    for direction in ("up", "down"):
        assert (found[1, direction][0] - centre) / LSB == pytest.approx(-0.043, abs=0.006)


def test_split_window_keeps_each_comparator():
    # D7, D8 and D9 merge into one window that is longer than a run
    centres = {(k, way): (k - 8) * LSB for k in (7, 8, 9) for way in ("up", "down")}
    runs = kickback.pack(kickback.segments(centres, 0.75, 0.02))
    assert len(runs) > 2
    thresholds = {7: (-0.9 * LSB, -0.9 * LSB), 8: (0.02 * LSB, 0.02 * LSB), 9: (1.5 * LSB, 1.5 * LSB)}
    found = measure(centres, (0.75, 0.02), thresholds)
    assert found[7, "up"][0] / LSB == pytest.approx(-0.9, abs=0.011)
    assert found[8, "down"][0] / LSB == pytest.approx(0.02, abs=0.011)
    assert found[9, "up"][0] / LSB == pytest.approx(1.5, abs=0.011)


def test_schedule_hits_the_planned_samples():
    centres = {(8, "up"): 0.0, (15, "down"): 7 * LSB}
    for run in kickback.pack(kickback.segments(centres, *kickback.FINE)):
        points, stop_time, samples = kickback.schedule(run)
        times = [moment for moment, _level in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        edges = kickback.FIRST_EDGE + kickback.PERIOD * np.array([edge for edge, _level, _rising in samples])
        assert np.interp(edges + kickback.APERTURE, *zip(*points)) == pytest.approx([level for _edge, level, _rising in samples], abs=1e-9)
        assert stop_time >= edges.max() + kickback.READ_DELAY


def test_worst_shift_in_both_orders():
    first = {(8, "up"): 0.05, (9, "down"): -0.2, (15, "up"): 0.12}
    second = dict(reversed(list(first.items())))
    assert kickback.worst(first) == ((9, "down"), -0.2)
    assert kickback.worst(second) == ((9, "down"), -0.2)


def test_no_shift_fails():
    with pytest.raises(MeasureError):
        kickback.worst({})


def dc_tables(crossing):
    vd = np.arange(0, 0.125 + 1e-9, 0.25e-3)
    up, down = {"v(vd)": list(vd)}, {"v(vd)": list(-vd)}
    for comparator in range(kickback.FINE_COMPARATORS):
        level = crossing.get(comparator, 1.0)
        for table, sweep in ((up, vd), (down, -vd)):
            table[f"v(xadc.pre_p{comparator})"] = list(1.0 - 3.0 * (sweep - level))
            table[f"v(xadc.pre_n{comparator})"] = list(1.0 + 3.0 * (sweep - level))
    return up, down


def test_dc_thresholds_from_the_preamplifier_outputs():
    targets = {8: 0, 1: -7, 15: 7}
    crossing = {8: 0.0123 * LSB, 1: -7.08 * LSB, 15: 7.066 * LSB}
    found = kickback.dc_thresholds(*dc_tables(crossing), targets)
    for comparator, level in crossing.items():
        assert found[comparator] / LSB == pytest.approx(level / LSB, abs=1e-6)


def test_dc_threshold_far_from_its_transition_fails():
    with pytest.raises(MeasureError):
        kickback.dc_thresholds(*dc_tables({8: 0.6 * LSB}), {8: 0})


def test_dc_sweep_missing_a_comparator_fails():
    up, down = dc_tables({8: 0.0})
    del up["v(xadc.pre_n8)"]
    with pytest.raises(MeasureError):
        kickback.dc_thresholds(up, down, {8: 0})


def one_run(threshold=0.0):
    run = kickback.pack(kickback.segments({(8, "up"): 0.0}, *kickback.FINE))[0]
    _points, _stop, samples = kickback.schedule(run)
    return record(run, {8: (threshold, threshold)}), samples


def test_decision_that_never_changes_fails():
    table, samples = one_run(threshold=0.5 * LSB)
    inputs, bits, rising = kickback.decisions(table, samples, DVDD)
    with pytest.raises(MeasureError):
        kickback.thresholds({(8, "up"): 0.0}, kickback.FINE[0], inputs, bits, rising)


def test_missing_clock_edge_fails():
    table, samples = one_run()
    t = np.array(table["time"])
    clock = np.array(table["v(clk)"])
    clock[(t > 20e-9) & (t < 22e-9)] = 0.0
    table["v(clk)"] = list(clock)
    with pytest.raises(MeasureError):
        kickback.decisions(table, samples, DVDD)


def test_undecided_output_fails():
    table, samples = one_run()
    table["v(d3)"] = [0.6] * len(table["v(d3)"])
    with pytest.raises(MeasureError):
        kickback.decisions(table, samples, DVDD)


def test_input_that_is_not_the_ramp_fails():
    table, samples = one_run()
    table["v(vd)"] = list(2 * np.array(table["v(vd)"]))
    with pytest.raises(MeasureError):
        kickback.decisions(table, samples, DVDD)


def test_run_cut_short_fails():
    table, samples = one_run()
    keep = np.array(table["time"]) < 30e-9
    table = {name: list(np.array(values)[keep]) for name, values in table.items()}
    with pytest.raises(MeasureError):
        kickback.decisions(table, samples, DVDD)


def test_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert kickback.main(["kickback"]) == 1


def test_report_signs_the_shift_from_dc():
    dc = {8: 0.1 * LSB, 9: 1.0 * LSB}
    dynamic = {(8, "up"): (0.35 * LSB, 0.0), (9, "down"): (0.8 * LSB, 0.0)}
    _table, shifts = kickback.report(dc, dynamic)
    assert shifts[8, "up"] == pytest.approx(0.25)
    assert shifts[9, "down"] == pytest.approx(-0.2)


def test_fine_ramps_share_their_samples():
    coarse = {(8, "up"): (0.031 * LSB, 0.0), (8, "down"): (-0.012 * LSB, 0.0)}
    centres = kickback.fine_centres(coarse)
    assert centres[8, "up"] == centres[8, "down"] == pytest.approx(0.0095 * LSB)
    levels = {}
    for run in kickback.pack(kickback.segments(centres, *kickback.FINE)):
        for _edge, level, rising in kickback.schedule(run)[2]:
            levels.setdefault(rising, set()).add(round(level / LSB, 6))
    assert levels[True] == levels[False]
