import numpy as np
import pytest

from measure import adc
from measure.data import MeasureError
from tables import write_table

PERIOD = 2.5e-9
EDGES = 140
AMPLITUDE = 0.396


def record(path, delay=150e-12, latency=2, invert_clock=False, bump=0, avdd_ma=8.0, columns=None, fold_q_delay=400e-12, fold_i_delay=400e-12):
    """Write a converter table of a perfect quantizer whose samples lag the edge by `delay`."""
    step = PERIOD / 100
    t = np.arange(0, (EDGES + 2) * PERIOD, step)
    edges = (np.arange(EDGES + 2) + 0.5) * PERIOD
    # 20 ps ramps centred on the edges
    corners = np.sort(np.concatenate([edges - 10e-12, edges + 10e-12, edges + PERIOD / 2 - 10e-12, edges + PERIOD / 2 + 10e-12]))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], len(edges))
    clock = np.interp(t, corners, levels)
    if invert_clock:
        clock = 1.2 - clock
    fin = 13 / 128 / PERIOD
    vd = AMPLITUDE * np.sin(2 * np.pi * fin * t + 0.3)

    sampled = adc.ideal_code(np.interp(edges + delay, t, vd))
    # one sample away from the ends, so the bump is not clipped
    middle = 100 + int(np.argmax((sampled[100:] > 10) & (sampled[100:] < 50)))
    sampled[middle] += bump
    codes = np.zeros_like(t, dtype=int)
    for n, edge in enumerate(edges):
        if n >= latency:
            codes[t >= edge] = sampled[n - latency]
    table = {
        "time": t,
        "v(clk)": clock,
        "v(vinp)": 1.35 + vd / 2,
        "v(vinn)": 1.35 - vd / 2,
        "v(flag)": np.zeros_like(t),
        "v(avdd)": np.full_like(t, 1.8),
        "i(vavdd)": np.full_like(t, -avdd_ma * 1e-3),
        "v(dvdd)": np.full_like(t, 1.2),
        "i(vdvdd)": np.full_like(t, -5e-3),
    }
    for bit in range(6):
        table[f"v(code{bit})"] = ((codes >> bit) & 1) * 1.2
    # folds as pure sines of the input, crossing zero on the Q and I thresholds after their own delays
    fold_q = 0.05 * np.cos(np.pi * AMPLITUDE * np.sin(2 * np.pi * fin * (t - fold_q_delay) + 0.3) / 0.2)
    fold_i = 0.05 * np.sin(np.pi * AMPLITUDE * np.sin(2 * np.pi * fin * (t - fold_i_delay) + 0.3) / 0.2)
    table["v(xadc.xfe.qp)"] = 1.3 + fold_q / 2
    table["v(xadc.xfe.qn)"] = 1.3 - fold_q / 2
    table["v(xadc.xfe.ip)"] = 1.3 + fold_i / 2
    table["v(xadc.xfe.in)"] = 1.3 - fold_i / 2
    return write_table(path, table, columns)


def test_perfect_quantizer_with_known_delay(tmp_path):
    figures = adc.measure(record(tmp_path / "c.txt", delay=150e-12))
    assert figures["aperture_delay_ps"] == pytest.approx(150, abs=10)
    # the fitted delay may sit a few ps off, which can move a sample lying on a transition
    assert figures["code_error_lsb"] <= 1
    assert figures["sndr_db"] > 36.5
    assert figures["sample_rate_msps"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("delay", [60e-12, 400e-12])
def test_delay_is_recovered_not_assumed(tmp_path, delay):
    figures = adc.measure(record(tmp_path / "c.txt", delay=delay))
    assert figures["aperture_delay_ps"] == pytest.approx(delay * 1e12, abs=10)


def test_swapped_clock_edge_moves_the_delay_by_half_a_period(tmp_path):
    figures = adc.measure(record(tmp_path / "c.txt", delay=150e-12, invert_clock=True))
    assert abs(figures["aperture_delay_ps"] - 150) > 1000 or figures["code_error_lsb"] > 0


@pytest.mark.parametrize("bump", [2, -2])
def test_one_code_two_lsb_off_is_seen(tmp_path, bump):
    figures = adc.measure(record(tmp_path / "c.txt", bump=bump))
    assert figures["code_error_lsb"] == 2


def test_power_counts_both_rails_with_sign(tmp_path):
    figures = adc.measure(record(tmp_path / "c.txt", avdd_ma=8.0))
    assert figures["power_mw"] == pytest.approx(1.8 * 8.0 + 1.2 * 5.0, rel=1e-3)
    doubled = adc.measure(record(tmp_path / "d.txt", avdd_ma=16.0))
    assert doubled["power_mw"] == pytest.approx(1.8 * 16.0 + 1.2 * 5.0, rel=1e-3)


def test_sndr_of_a_known_distortion():
    n = np.arange(128)
    tone = np.sin(2 * np.pi * 13 * n / 128)
    assert adc.sndr_db(tone + 0.01 * np.sin(2 * np.pi * 39 * n / 128)) == pytest.approx(40.0, abs=0.01)
    assert adc.sndr_db(tone + 0.02 * np.sin(2 * np.pi * 39 * n / 128)) == pytest.approx(33.98, abs=0.01)


def test_ideal_code_edges():
    assert list(adc.ideal_code([-0.5, -0.4, -0.3875 - 1e-6, -0.3875 + 1e-6, 0.0, 0.3999, 0.5])) == [0, 0, 0, 1, 32, 63, 63]


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "c.txt", columns=["time", "v(clk)", "v(vinp)", "v(vinn)"])
    with pytest.raises(MeasureError):
        adc.measure(path)


def test_garbled_number_fails(tmp_path):
    path = record(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        adc.measure(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(MeasureError):
        adc.measure(path)


def test_fold_delay_of_a_delayed_fold(tmp_path):
    figures = adc.measure(record(tmp_path / "c.txt", fold_q_delay=400e-12, fold_i_delay=400e-12))
    assert figures["fold_delay_ps"] == pytest.approx(400, abs=5)
    assert figures["fold_delay_spread_ps"] < 5


@pytest.mark.parametrize("q_delay, i_delay", [(300e-12, 450e-12), (450e-12, 300e-12)])
def test_fold_delay_takes_the_slower_fold_in_both_orders(tmp_path, q_delay, i_delay):
    figures = adc.measure(record(tmp_path / "c.txt", fold_q_delay=q_delay, fold_i_delay=i_delay))
    assert figures["fold_delay_ps"] == pytest.approx(450, abs=5)
    assert figures["fold_delay_spread_ps"] == pytest.approx(150, abs=8)


def test_fold_that_lags_too_long_fails(tmp_path):
    with pytest.raises(MeasureError):
        adc.measure(record(tmp_path / "c.txt", fold_i_delay=2.5e-9))


def test_missing_fold_fails(tmp_path):
    names = [name for name in record(tmp_path / "full.txt").read_text().split("\n")[0].split() if name != "v(xadc.xfe.ip)"]
    with pytest.raises(MeasureError):
        adc.measure(record(tmp_path / "c.txt", columns=names))
